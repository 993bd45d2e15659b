.. -----------------------------------------------------------------------------
.. mirror_array.rst         Datasheet of the NMOS mirror array primitive
.. -----------------------------------------------------------------------------

==================
NMOS mirror array
==================

1 Design
========

The mirror array derives every tail current of the tripler from the one
reference current IBIAS. It is an array of equal sg13_lv_nmos units, drawn by
``gaitrip/primitives/mirror_array.py`` from the kit's ``nmos`` PCell. The
diode-connected reference unit is the central unit, and every gate is on
IBIAS. The default serves the current budget of the tripler, with a 50 µA
reference and one output for each tail of its two stages. The ports are given
in the table below.

====================  =====  ==========  =============================================
Port                  Units  Current     Description
====================  =====  ==========  =============================================
IBIAS                 1      50 µA in    reference drain and every gate (Metal2)
CROSS1, CROSS2        10     0.5 mA      cross-coupled pair tails (Metal2)
COUPLING1, COUPLING2  5      0.25 mA     coupling pair tails (Metal2)
LIMITER1, LIMITER2    16     0.8 mA      limiter tails (Metal2)
VSS                                      sources, guard ring and substrate (Metal1)
====================  =====  ==========  =============================================

A unit is 40 µm wide and 2 µm long in four fingers. The tails must stay in
saturation at 0.2 V, so the units are wide enough to run in weak inversion
(V(IBIAS) is about 0.31 V at tt), where the saturation voltage is about
0.1 V. The 2 µm length holds the error at 0.3 V, where the output conductance
works against the 0.31 V of the reference's own drain.

The 63 units sit in 7 rows of 9, with a shorted dummy at each row end. Output
units are placed in pairs that are point-symmetric about the reference,
nearest pairs first, so that the centroid of every output with an even count
of units is on the centre. The two 5-unit outputs share the pair next to the
reference and are off the centre by a fifth of a unit pitch. The unit order is
given in the table below, bottom row last (IB is the reference, DU a dummy).

=====  ============================================
Row    Units
=====  ============================================
7      DU LI CR CR LI CR CO CO LI LI DU
6      DU CR LI LI CO CO LI CR LI CR DU
5      DU CR LI CR CR LI LI LI LI LI DU
4      DU LI LI CR CO IB CO CR LI LI DU
3      DU LI LI LI LI LI CR CR LI CR DU
2      DU CR LI CR LI CO CO LI LI CR DU
1      DU LI CO CO CR LI CR CR LI LI DU
=====  ============================================

Each output has one Metal3 bus per row over the fingers, and the rows' buses
of one net are joined by Metal2 spines outside the ring. Every row's source
rail lies on a p+ substrate tie, because the kit's LU.b rule wants a tie
within 20 µm of every device and the ring alone is further than that from the
middle rows. The dummies are left out of the schematic, since signoff's LVS
drops shorted dummies. The cell is 130.8 µm x 89.2 µm (11 670 µm²).

2 Bench
=======

The ``mirror`` bench feeds IBIAS from an ideal 50 µA source, holds every
output at 0.3 V and then at 0.2 V, and prints each output's error against
its current of the budget table above. The figure of ``mirror_ratio`` is the
largest magnitude at 0.3 V (``error_pct``). The largest at 0.2 V
(``error_200mv_pct``) is printed for the sizing of the tails. The cell is
signed off with wire resistance (``parasitics = "rc"``), because a millivolt
on the source wiring moves a weak-inversion unit by several percent.

3 Results
=========

The figures in the table below come from ``make`` (``signoff run
signoff/primitives.toml``) at commit 25e4f99, on the netlist that Magic
extracted with wire resistance. Each is the largest error magnitude of the
six outputs. At 0.2 V every output is short of its current.

======  ==================  ===================
Corner  error at 0.3 V (%)  error at 0.2 V (%)
======  ==================  ===================
tt      0.06                4.97
slow    0.77                5.46
fast    0.81                4.86
======  ==================  ===================

The limit of ``mirror_ratio`` is 5 %. At 0.2 V every output delivers about
5 % less than its share. The current of a unit rises linearly with its drain
voltage from 0.2 V up, so the loss is the output conductance and not triode
operation. The sizing of the tails must allow for it at the tail voltages
that it prints. The slow_cold crossing was not run.

The fault ``mirror_ratio_wrong`` moves one LIMITER1 unit to COUPLING1 in the
generator and must fail ``mirror_ratio``. It read 20.1 %, 19.2 % and 21.0 %
at tt, slow and fast with ``signoff sim`` on a patched copy of the sources of
commit 9223f23. The bench's
currents are kept in ``gaitrip/benches.py``, apart from the cell's ratios, so
that such a fault is not carried into the bench. The worst-magnitude
arithmetic of the bench is tested on an array of ideal sinks in
``tests/test_benches.py``.
