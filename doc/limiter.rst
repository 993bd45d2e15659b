.. -----------------------------------------------------------------------------
.. limiter.rst              Limiter harmonics, base bias and offset budget
.. -----------------------------------------------------------------------------

==============================
Limiter and its base bias
==============================

1 Design
========

Each ring stage of the tripler has a hard limiter, a differential npn13G2 pair
(Nx = 4 per half) on a 0.8 mA tail from the NMOS mirror. Its bases sit on one
quadrature pair of the polyphase filter (stage I on P0 and P180, stage Q on
P90 and P270) and its collectors on the stage's tank nodes. The third harmonic
of its collector current injection-locks the ring at 30 GHz. Its fundamental
and second harmonic reach the output through the tank and must stay 20 dB
under the carrier.

The figures of this datasheet are those of the characterisation point above,
which is the point of the feasibility study of the tripler. The tripler's schematic uses two
Nx = 1 units per half on 1.2 mA, with the bias network's diode at 300 µA (a
100 µA reference and three PMOS outputs) on an 833 Ω drop, so that the diode
still runs at the limiter's emitter density. Its figures are in
``doc/sizing.rst``.

The bases are biased through the filter from its BIAS pin. A fixed BIAS of
VDD − 0.2 V leaves the limiter's tail at 0.08 V at slow_cold, where the mirror
is in triode. BIAS is therefore made one VBE above a fixed drop by the
``limiter_bias`` network (``templates/limiter_bias.spice.j2``). A
diode-connected npn13G2 (Nx = 1) on an rppd resistor to VSS carries 100 µA,
which is 100 µA per emitter, the density of each limiter half at its
quiescent 0.4 mA. Its VBE cancels the limiter's at every condition, so the
tail sits at the drop across the resistor. The current is mirrored up from
the 50 µA reference by sg13_lv_pmos units, because it must be sourced from
VDD. A cap_cmim holds BIAS at AC ground for the filter's sections, whose
capacitors return to it. The ports are given in the table below.

======  ==================================================================
Port    Description
======  ==================================================================
VDD     supply of the PMOS mirror
IREF    drain and gate of the PMOS reference unit, from which a 50 µA NMOS
        mirror output (a unit on the tail mirror's gate) draws the reference
BIAS    output, to the filter's BIAS pin
VSS     resistor, capacitor and substrate
======  ==================================================================

IREF is taken as a node from which an NMOS mirror output draws current, so
that the reference is shared with the tail mirror and needs one more NMOS
unit there rather than a second NMOS diode here. The devices are given in the
table below.

=====================  ==============================  ==============
Device                 Drawn                           Value
=====================  ==============================  ==============
PMOS reference         w 320 µm, l 1 µm, 32 fingers    50 µA
PMOS outputs           two as the reference            100 µA
Diode                  npn13G2, Nx = 1                 100 µA
Drop resistor          rppd, w 2 µm, l 17 µm           2.24 kΩ
Decoupling             cap_cmim, 40 x 40 µm            2.41 pF
=====================  ==============================  ==============

The decoupling capacitor is 6.6 Ω at 10 GHz, under a thirtieth of the
filter's 250 Ω sections. The PMOS outputs sit at VDD − BIAS, which is only
60 mV at slow_cold (1.14 V supply, VBE 0.86 V). No current source stays in
saturation there, so the outputs are wide enough to run near weak inversion
and the current falls gracefully instead. The drop then falls with it, and the
tail at slow_cold is set by the PMOS outputs rather than by the resistor.
The 2.24 kΩ is chosen to centre the other six conditions in 0.2 V to 0.3 V,
since the rppd corners move it by ±10 %.

2 Benches
=========

``blocks/tripler/limiter.py`` runs every bench on the kit through
``gaitrip/kitsim.py``. The filter netlist (``ppf_array`` from
``gaitrip/primitives/ppf_array.py``) is driven by an ideal differential
sine of 0.4 V peak at 10 GHz that starts at zero, and loads both limiter
pairs on ideal 0.8 mA tails. The collectors are held at VDD through zero-volt
sources. The transient settles for 4 ns, six times the 0.66 ns of the
coupling capacitors into the bias resistors, and runs 20 periods more with a
0.5 ps step. A Fourier coefficient over the 20 whole periods of each pair's
differential collector current gives the peak amplitudes I1, I2 and I3 and the
phase of I3. The figures are given in the table below.

==================  ==============================================================
Figure              Meaning
==================  ==============================================================
h                   I3 / I1 of one pair
I3 Q/I              20 log10 of the Q pair's I3 over the I pair's
phase               phase of the Q pair's I3 against the I pair's, −90° when exact
I2/I3               of the worse pair, with no offset
tail q, tail min    lower tail voltage of the two pairs at the operating point and over the window
Vce peak            VDD + 0.25 V tank swing − tail min, limit 1.4 V
supply, drop        the bias network's current from VDD and the voltage on its resistor
==================  ==============================================================

The offset bench adds a DC source in series with the P0 base of the I pair
and sweeps it from −20 mV to 50 mV. The tank is taken as a parallel RLC at
30 GHz with loaded quality Q_T, so the 20 GHz rejection at the output is
20 log10(I3 / I2) plus 20 log10(\|Z(30 GHz)\| / \|Z(20 GHz)\|). The offset
budget is the offset where that rejection falls to 20 dB, interpolated
linearly between sweep points.

The mismatch bench runs the same transient with the kit's mismatch sections
(``mos_*_mismatch``, ``res_*_mismatch``, ``cap_*_mismatch`` and
``hbt_*_mismatch`` of the condition), one ``.option seed`` for each of 40
samples. ``kitsim.header`` writes only the plain sections, so the module
writes this header itself. Every device draws its own values, the filter's
included. Before the transient, two Newton steps on the series sources find
the DC base offset that balances each pair's collector currents. A seed gives
the same draws at every condition.

3 Results
=========

The figures below come from ``python3 -m gaitrip.characterise.limiter`` at
commit 5e555c3, on the schematic netlist of the filter. The same code is now
run as ``python3 -m blocks.tripler.limiter``; it was moved and not rerun.

3.1 Harmonics
-------------

The harmonics at each condition, with the tracking bias, are given in the
table below. They do not depend on the bias, because the tails are ideal.

==============  =======  =======  =====  =====  =======  =======  ========
Condition       I1 I mA  I3 I mA  h I    h Q    I3 Q/I   Phase    I2/I3
==============  =======  =======  =====  =====  =======  =======  ========
tt              0.994    0.257    0.258  0.258  −0.02    −89.96   −71.5
slow            0.965    0.206    0.214  0.240  +1.21    −89.66   −62.1
fast            1.009    0.296    0.294  0.278  −0.56    −90.37   −87.8
slow_cold       1.002    0.270    0.270  0.285  +0.57    −89.60   −63.8
fast_hot_low    0.989    0.249    0.251  0.223  −1.22    −90.38   −83.4
passives_high   1.000    0.261    0.261  0.236  −1.05    −90.39   −83.8
passives_low    0.988    0.251    0.254  0.273  +0.76    −89.63   −63.6
==============  =======  =======  =====  =====  =======  =======  ========

A hard-switched pair gives I1 = 4 I_tail / π = 1.019 mA and h = 1/3. The
kit's pair is softer, so h is 0.21 to 0.29. The filter's ±1.6 dB amplitude
split at slow and fast comes through as up to 1.2 dB of I3 imbalance,
because I3 depends on how fast the input crosses. The limiter removes only a
quarter of the split.

3.2 Base bias
-------------

The bias network and the tail at each condition are given in the table below,
against the fixed bias of VDD − 0.2 V.

==============  ==========  =======  =======  ========  ========  =======  ========
Condition       Supply µA   Drop V   BIAS V   Tail q V  Tail min  Fixed q  Fixed min
==============  ==========  =======  =======  ========  ========  =======  ========
tt              173.1       0.249    1.043    0.252     0.247     0.210    0.204
slow            165.7       0.257    1.000    0.257     0.252     0.197    0.191
fast            181.6       0.237    1.089    0.241     0.234     0.212    0.206
slow_cold       149.5       0.222    1.080    0.219     0.211     0.079    0.071
fast_hot_low    177.5       0.236    0.964    0.241     0.235     0.216    0.211
passives_high   168.7       0.216    1.017    0.218     0.210     0.200    0.193
passives_low    177.0       0.282    1.069    0.286     0.281     0.217    0.211
==============  ==========  =======  =======  ========  ========  =======  ========

The tail stays within 0.210 V to 0.286 V. The drop is above the typical
0.224 V of 100 µA in 2.24 kΩ, because the bench's NMOS output draws its
reference at 0.81 V drain against 0.31 V on its diode and carries 59 µA at
tt. The PMOS outputs then pass 114 µA, of which 2 µA are the limiters' base
currents. The largest
collector-emitter voltage is 1.28 V at fast (0.25 V tank swing assumed),
under the 1.4 V limit. At slow_cold the bases sit 60 mV under VDD, so with a
0.25 V tank swing the base-collector junction is forward biased by about
0.3 V at the peak of the swing.

3.3 Offset budget
-----------------

The largest base offset for 20 dB of 20 GHz rejection is given in the table
below. The I pair sees the smallest drive at slow (188 mV peak), where the
budget is least.

==============  ===========  ===========  ============
Condition       Q_T = 6      Q_T = 8      Q_T = 10
==============  ===========  ===========  ============
tt              28.6 mV      36.1 mV      42.5 mV
slow            23.7 mV      30.2 mV      36.0 mV
fast            33.7 mV      42.2 mV      49.8 mV
slow_cold       26.3 mV      33.1 mV      39.1 mV
fast_hot_low    31.2 mV      39.4 mV      46.4 mV
passives_high   30.8 mV      38.8 mV      45.6 mV
passives_low    26.4 mV      33.4 mV      39.5 mV
==============  ===========  ===========  ============

The tank's selectivity between 30 and 20 GHz is 14.15 dB, 16.57 dB and
18.48 dB at Q_T = 6, 8 and 10. I2 / I3 is close to three times the offset
over the input amplitude, as for a square wave whose crossings move.

3.4 Mismatch
------------

The 40 mismatch samples are compared with the budget in the table below. The
equivalent offset is the offset that gives a sample's I2 / I3 on the sweep.

==========  ==============  ==============  ============  ============  ==================
Condition   DC sigma I, Q   DC worst        Equiv. worst  Budget Q_T 6  Worst rejection
==========  ==============  ==============  ============  ============  ==================
tt          4.9, 4.3 mV     16.2 mV         14.8 mV       28.6 mV       26.2 dB at Q_T 6
slow        6.0, 5.2 mV     19.7 mV         18.0 mV       23.7 mV       22.6 dB at Q_T 6
==========  ==============  ==============  ============  ============  ==================

The worst sample (seed 6, 3.3 sigma) passes at Q_T = 6 with 2.6 dB to spare at
slow, and with 5.0 dB and 7.0 dB at Q_T = 8 and 10. The offset is almost all
the npn13G2's area mismatch, which the kit gives as 10 % for every instance
whatever its Nx. A pair drawn as two instances per half would average this
down, which these runs do not include. With only the resistor and capacitor
mismatch sections (a scratch run of seeds 3 and 6 at tt), the DC offset was
under 0.01 mV.

A DC offset does not account for all of a sample's 20 GHz. Cancelling the DC
offset of seed 3 at tt with the series source leaves about half of its I2.
The rest is taken to come from the capacitances, which the kit scales with
the same area. It is largely in quadrature with the part from the offset, so
the equivalent offsets are a little smaller than the DC offsets on the whole
(RMS 4.4 mV against 4.8 mV at tt, 4.9 mV against 5.8 mV at slow).

4 Limits of these results
=========================

The tails are ideal in every figure above. With the 16 units of the tail
mirror in their place (``--mirror``), the tail node carries 327 fF, which is
24 Ω at 20 GHz, so the pair is no longer current-fed at the second harmonic.
I1 then reaches 1.34 mA at tt, the I3 imbalance grows to 2.8 dB and the phase
error to 2.6°, and the quiescent tail current at slow_cold is 0.736 mA with
the tracking bias against 0.634 mA with the fixed one.

By the same measure as the 20 GHz row, the 10 GHz fundamental is rejected by
only 10.7 dB to 17.4 dB at Q_T = 6 to 10, because I1 is three to five times
I3. The carrier of a locked ring is its own 30 GHz current, which is larger
than the injected I3, so this measure is pessimistic for both rows.
