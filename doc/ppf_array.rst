.. -----------------------------------------------------------------------------
.. ppf_array.rst            Datasheet of the polyphase filter primitive
.. -----------------------------------------------------------------------------

=======================
Polyphase filter array
=======================

1 Design
========

The filter splits the 10 GHz differential reference into four phases for the
two limiters of the tripler. It is a single-stage RC-CR network of rppd
resistors and cap_cmim capacitors, drawn by ``gaitrip/primitives/ppf_array.py``
with the kit's PCells. The input is AC-coupled inside the cell, and bias
resistors from the two inner input nodes (A and B) set every output to the
voltage on BIAS, which the limiter's base bias generator feeds from outside.

Each output node has one resistor and one capacitor. The lowpass outputs (P0,
P180) take R from the input node and C to BIAS, and the highpass outputs (P90,
P270) take C from the input node and R to BIAS. For the differential signal
BIAS is a virtual ground, so the highpass output over the lowpass output is
exactly jωRC. The outputs are therefore 90° apart at any RC and with any load,
as long as the four outputs carry equal loads, and their amplitudes are equal
only where ωRC = 1. The res and cap corners move ωRC together, which splits
the amplitudes but not the phases. Every section capacitor has its top plate
on its output, so that the bottom plate's parasitic capacitance lands on A, B
or BIAS and equally for the four outputs.

The four sections are one drawing, mirrored into the four corners of a 2 x 2
array with P0 and P180 on one diagonal and P90 and P270 on the other. The
coupling capacitors sit above and below the array and the bias resistors on
its axis. A TopMetal1 cross on BIAS runs between the four top plates. The
whole filter is inside a p+ substrate ring tied to VSS. The ports are given in
the table below.

==================  =============================================================
Port                Description
==================  =============================================================
INP, INN            10 GHz differential input, bottom plates of the coupling capacitors (Metal5)
P0, P90, P180, P270 the four phases, P90 leading P0 by 90° (TopMetal1)
BIAS                DC level of the outputs (Metal5)
VSS                 guard ring, substrate and resistor bulk (Metal1)
==================  =============================================================

The generator sizes the sections from R and the pole frequency with the kit's
typical model terms (260 Ω/sq and 35 Ω·µm per contacted end for rppd,
1.5 fF/µm² and 0.04 fF/µm for cap_cmim). The default devices are given in the
table below.

===================  ===================  ==========
Device               Drawn (µm)           Value
===================  ===================  ==========
Section resistor     w 2, l 1.66          250.2 Ω
Section capacitor    6.46 x 6.46          63.6 fF
Section pole                              10.00 GHz
Coupling capacitor   20 x 20              603 fF
Bias resistor        w 1, l 4             1.10 kΩ
===================  ===================  ==========

The coupling time constant is 0.67 ns, so the ``ppf`` bench settles for 4 ns
before it measures. The cell is 28.5 µm x 78.5 µm (2 239 µm²).

2 Bench
=======

The ``ppf`` bench drives INP and INN from an ideal differential sine of
vinj = 0.4 V peak at fin = 10 GHz that starts at zero. Each output pair is
loaded by the planned limiter input, an npn13G2 pair of Nx = 4 on an ideal
0.8 mA tail, with its collectors at VDD and BIAS at VDD − 0.2 V. The limiter
pairs and their tails belong to the bench, because the limiter cell is not
drawn yet. The bench runs 6 ns with a 0.5 ps step and writes the differential
I, Q and input waveforms. ``gaitrip/measure/quadrature.py`` then takes their
Fourier coefficients at fin over the last 20 whole periods and prints the
figures of the table below.

================  ==========================================================
Figure            Meaning
================  ==========================================================
phase_error_deg   magnitude of the signed Q-to-I phase less 90°, so a swapped sense reads near 180°
imbalance_db      magnitude of 20 log10(Q / I) of the fundamental amplitudes
balance_db        the same with its sign, positive where Q is larger
i_mvpk, q_mvpk    differential peak amplitudes of I and Q
i_phase_deg       phase of I against the input
================  ==========================================================

The script fails and prints nothing for a missing, empty or unreadable file, a
non-finite value, a time axis that does not rise, or waveforms that do not
cover the window.

3 Results
=========

The figures in the table below come from ``make`` (``signoff run
signoff/primitives.toml``) at commit 25e4f99, on the netlist that Magic
extracted from the layout.

======  ================  ==============  ==========  ==========
Corner  phase_error_deg   imbalance_db    I (mV-pk)   Q (mV-pk)
======  ================  ==============  ==========  ==========
tt      0.093             0.069           210.3       212.0
slow    0.064             1.639           188.0       227.0
fast    0.151             1.603           232.5       193.3
======  ================  ==============  ==========  ==========

The limit of ``ppf_phase`` is 1°. The amplitude split of about ±1.6 dB at the
slow and fast corners is the ωRC spread of the res and cap corners, since Q
over I is ωRC (1.21 at slow and 0.83 at fast). It is the input to the limiter's
design. The smallest differential amplitude, 188 mV-pk at slow, is the drive
that the limiter must switch fully.

In the netlist that signoff's pex extracted at commit 1f3b0a8, each output
carries 3.217 fF of wiring, equal to the last digit. An extra 4 fF on P0 alone
gave 0.88° in the unloaded schematic at tt (``tests/test_ppf_bench.py`` at
commit 7dc37da), and the hand calculation gives 0.86°. The 1° limit therefore
allows about 4 fF of asymmetry on one output. The fault
``ppf_output_routed_long`` adds 120 µm of Metal2 to P0 alone and must fail
``ppf_phase``. It read 1.95°, 1.64° and 2.25° at tt, slow and fast with
``signoff sim`` on a patched copy of the sources of commit 9223f23.

The phase of I against the input is compared with a hand calculation of the
network in ``tests/test_ppf_bench.py``, unloaded at the typical corner. The
schematic gave −38.43° and the hand calculation −38.33° when the test ran at
commit 9223f23, and the test holds them within 1°. A doubled RC or a swapped
output would move the figure by more than 10°.
