.. -----------------------------------------------------------------------------
.. design_review.rst        Review findings of the tripler and their coverage
.. -----------------------------------------------------------------------------

=============
Design review
=============

The tripler multiplies a 10 GHz differential reference by three and delivers
30 GHz in quadrature to a double-balanced I/Q mixer. It is a two-stage
sub-harmonic injection-locked ring of npn13G2 HBTs on a 1.2 V supply, ported
from the tripler of "A 56–65 GHz Injection-Locked Frequency Tripler With
Quadrature Outputs in 90-nm CMOS" (Section III). A tail-fed limiter in each
stage injects the third harmonic of one quadrature input phase into the tank,
and a band bank set by a power-up calibration places the lock window.

The plan, "gaitrip: 30 GHz Quadrature Injection-Locked Tripler on SG13G2", was
reviewed before any design work by three reviewers who had no part in it and
were given only the requirements and the plan. They worked concrete cases with
the kit's models in ngspice and with small phasor and Adler models. A
feasibility study with the kit's HBT corner models followed and changed the
plan again. The band bank and its calibration, which came out of that study,
were then reviewed once more by one reviewer. No requirement was eased.

The project is at step 4 of the order of work, whose first part (the sizing
code, the tripler's schematic and the free-running bench) is done, so most of
the tests named in this document do not exist yet. Step 1 added the guard ring layout check
(``gaitrip/checks/guard_ring.py``, run by ``make check-guard``), which the
``[[fault]] guard_ring_removed`` in ``signoff/primitives.toml`` must make fail.
It covers none of the findings below. Step 2 added the spiral, its pi model
and the project's extraction, which cover R5 and the model part of R6 as
Section 1.4 describes. Step 3 added the mirror array and the polyphase filter
with their benches, which cover the filter's part of R3 as Section 1.5
describes. The first part of step 4 added the sizing code, the schematic and
the ``freerun`` bench, and Section 1.6 gives the run or test of it that covers
each finding it bears on. The review of that part is Section 3. The second
part of step 4 added the trap, the notch and the wider limiter with the
limiter's bases on VDD. Section 1.7 gives its coverage and Section 4 its
review. The third part of step 4 added the locked testbench with its
calibration and two faults. Section 1.8 gives its coverage, Section 5 the
cases of the third review of the plan, and Section 6 the change of the
coupling and limiter currents that the I/Q error over mismatch needed, with
its review. The fourth part of step 4 added the lock and pm testbenches, the
planted lock-gate cases and the fault ``injection_shrunk``, and Section 1.9
gives their coverage. The benches were then shortened to the simulated-time
budget, and Section 1.10 gives the coverage of that work. The steps of the order of work ("gaitrip: 30 GHz
Quadrature Injection-Locked Tripler on SG13G2", Section 11) are listed in the
table below, and every finding names the step that adds its covering test.

====  =========================================================================
Step  Work
====  =========================================================================
1     Repository, CI, common-centroid npn13G2 pair and guard ring
2     Spiral and its pi model
3     NMOS mirror array and PPF array
4     Sizing code, tripler schematic, band bank, calibration, and the freerun,
      lock, locked and pm benches at three corners
5     Band bank, signed off alone
6     Tripler layout, extraction, signoff of every binding row, acceptance faults
7     Monte Carlo, crossings, drift study, lock-gate cases
8     Symbol, LEF, Verilog-A model, datasheet
9     Mixer
====  =========================================================================

Where a binding row appears under step 4 and step 6, it is first met on the
schematic and then signed off on the extracted netlist at tt, slow and fast.

-----------------------
1 Findings and coverage
-----------------------

1.1 Review of the plan
======================

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 25 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Step
   * - R1
     - high
     - An injector with its emitters at VSS gives h = I3/I1 of 0.30 to 0.37, and sized for 6 % of lock range at slow it misses the 10 GHz rejection by about 18 dB at fast.
     - The limiter is a differential pair with a tail from the IBIAS mirrors, switched fully at the smallest PPF output, so I1 and I3 hold over the corners.
     - ``make sizing`` printing h, I1, I3 and current per condition (Section 1.6). Rows ``lock_range`` and ``reject_10g``.
     - 4, 6
   * - R2
     - high
     - The ring deck free-runs at 28.91 GHz at slow and never locks at 30 GHz there, so every row at 10 GHz input fails.
     - The sizing code centres the tank with the m/(2 Q_T) offset of the coupled ring and asks for a lock range above 2 (S + 1 %). The band bank later took over the centring (S2).
     - Bench ``freerun`` at three corners. Rows ``lock_low_edge`` and ``lock_high_edge``.
     - 4, 6
   * - R3
     - high
     - ωRC of 1.22 at slow and 0.80 at fast splits the PPF outputs by about ±1.8 dB, which an exponential injector turns into 8 to 30° of I/Q error off the lock centre.
     - The limiter of R1 removes the amplitude dependence. The sizing code computes the I3 imbalance per corner.
     - Row ``iq_error`` at three corners. Primitive row ``ppf_balance``, measured by bench ``ppf`` on the extracted filter at three corners (Section 1.5).
     - 3, 4, 6
   * - R4
     - high
     - With a 6 % Adler model a chirp reads a 5.9 % part as 6.4 to 7.9 %, and a 1.6 ns window sees a slip 0.1 % outside an edge in only 8 % of start phases.
     - The chirp only brackets each edge, which is then found by fixed-frequency bisection (5 ns settle, 9 ns watch, drift under 0.1 rad). The locked bench prints only in_lock = 0 when unlocked, and the binding row ``in_lock`` was added.
     - Tests of the lock code on synthetic slipping waveforms. Row ``in_lock``. Four lock-gate cases 0.15 % inside and outside the 6 % limit at each edge (Section 1.9).
     - 4, 7
   * - R5
     - medium
     - A single turn of 60 µm inner diameter gives 123 to 164 pH instead of 250 pH and about 252 mV-pk of swing, and the loads sum to 62 fF per node instead of 110 fF.
     - L is computed from the geometry by the spiral model and chosen at 350 to 450 pH, with the swing near 350 mV-pk. The area estimate was raised.
     - Hand-calculation tests of the model in ``tests/test_inductor.py`` (``test_inductance_matches_wheeler``, ``test_dc_resistance_matches_hand_calculation``). The ``spiral_q`` row, run by ``make check-spiral`` while signoff cannot run it (``spiral_l`` waits with it, see Section 1.4).
     - 2
   * - R6
     - medium
     - A ring with 0.465 mA of injected current locked over 6.15 %, against 3.64 % or 3.03 % by the formula depending on the I_osc taken (ratio 1.69 or 2.03).
     - I_osc is the in-phase fundamental of the tank current, Q_T comes from the AC admittance of the loaded node, and m ≤ 0.5. A ratio near 1.75 is expected, and one outside 2 is listed.
     - Formula agreement against bench ``lock`` at every condition (Section 1.9). The spiral model that Q_T is taken from is held equal to its subcircuit's AC impedance by ``tests/test_inductor.py`` (``test_subcircuit_matches_model``).
     - 2, 4
   * - R7
     - medium
     - An injector with its emitters at VSS reaches 1.45 to 1.50 V collector-emitter at fast, above the 1.4 V minimum BVCEO, and the draft only printed it.
     - The limiter tail lifts the emitters by at least 0.2 V, its base bias follows VDD, and ``vce_peak`` ≤ 1.4 V binds every HBT.
     - Row ``vce_peak`` at three corners.
     - 4, 6
   * - R8
     - medium
     - One PPF resistor 30 % long gives 2.9° of I/Q error at the lock centre in a phasor model, under the 5° limit.
     - The sizing code predicts the error of each fault at each corner before it is planted. A fault that is not caught stays in as a listed miss.
     - ``[[fault]] ppf_resistor`` (``acceptance:ppf_fault``).
     - 4, 6
   * - R9
     - medium
     - A balanced ring deck with ideal tails gave 14.9 dB of 20 GHz rejection at the Q output at fast.
     - Explained by S3. The locked bench starts its sources at zero and uses exact DFT bins over whole input periods.
     - Rows ``reject_20g`` and ``reject_20g_mc`` (``study:monte_carlo``).
     - 4, 6, 7

1.2 Feasibility study
=====================

The study tested the central claim of the plan with ideal tails and passives
and found the four points in the table below. Its best point still missed the
high edge by 0.10 GHz at slow, the low edge by 0.16 GHz at fast, the 10 GHz
rejection by 2.5 dB at fast and the I/Q error by 0.2° at slow. These misses
are targets of step 4.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 25 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Step
   * - S1
     - study
     - The selective injection path of R1 (200 pH resonator, 80 fF C_c) free-runs at 20.8 GHz, and 15 to 40 fF of C_c gives 38 to 43 GHz.
     - The path was dropped, and the limiter joins the tank as in "A 56–65 GHz Injection-Locked Frequency Tripler With Quadrature Outputs in 90-nm CMOS" (Section III).
     - No test of its own, because the path is not in the design. Bench ``freerun`` at three corners would show a wrong mode.
     - 4
   * - S2
     - study
     - With 11.5 to 13.8 % of lock range at every corner, the windows overlap only from 29.86 to 30.20 GHz against the 29.7 to 30.3 GHz of the edge rows.
     - The edges are sized from transistor lock runs at each corner. A fixed tank could not be centred, so the band bank and its calibration were added.
     - Bench ``lock`` at three corners. Rows ``lock_low_edge`` and ``lock_high_edge``.
     - 4, 6
   * - S3
     - study
     - The review deck's Q drive started at −141 mV and left an offset on the 2 pF input coupling, which made the 20 GHz of R9.
     - Every source starts at zero and settles for five coupling time constants. The sizing code gives a limiter offset budget for ``reject_20g_mc``.
     - Rows ``reject_20g`` and ``reject_20g_mc``.
     - 4, 6, 7
   * - S4
     - study
     - With the PPF outputs swapped between the stages, the ring locked I and Q in phase.
     - Tripling reverses the quadrature sense, so the lagging stage's limiter is driven from the leading input phase.
     - Row ``iq_error``, from the signed phase of the locked bench.
     - 4

1.3 Review of the band-bank change
==================================

The findings of the review of the band bank and its calibration are listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 25 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Step
   * - B1
     - high
     - The study's ring locks only at codes 1 and 2 at slow and 6 and 7 at fast, yet an unlocked code reads −117° at fast code 4, so a search by offset ends on an unlocked code.
     - Each calibration step runs a short lock test (2 ns settle, 1 ns watch) whose beat sign gives the direction. The middle code of the locked run is taken, and the measurement applies its own lock test.
     - Row ``in_lock`` and the printed ``band`` of bench ``locked`` at three corners.
     - 4
   * - B2
     - high
     - The kit's sg13_lv_nmos gives 378 to 577 fs at 10 µm, so the step falls to 2.2 %, the top-code tank Q to 6.9, and the corner spread needs six of seven steps.
     - The bank is sized in the sizing code with the kit's switch, with four bits or a larger unit and a smaller L, and centred so that no corner lands on an end code.
     - Rows ``bank_q`` and ``bank_step`` of the bank alone. Band code per corner from bench ``locked``.
     - 4, 5
   * - B3
     - high
     - A typical part calibrated at −40 °C takes code 5, which is unlocked at 85 °C.
     - A drift study calibrates at one end of the temperature range and measures at the other, both ways, at three process corners. It stays listed until every binding row holds.
     - Drift study on the signed-off netlist (``study:drift``).
     - 7
   * - B4
     - medium
     - Shrinking the tail-fed limiter pair fourfold cuts I3 by only 6 to 13 %, and the calibration re-centres the window, so ``injection_shrunk`` is caught only at fast.
     - The fault shrinks the pair and its tail mirror output together. The sizing code predicts every fault at every corner, and ``ppf_resistor`` is expected as a listed miss.
     - ``[[fault]] injection_shrunk`` must fail ``lock_range`` (Section 1.9).
     - 4, 6
   * - B5
     - medium
     - A fault re-runs its row at every corner, which brings the spec runs to about 2 100 simulated ns, or 19 to 36 minutes on 2 cores.
     - Short calibration steps, one 9 ns watch per measurement, and an extracted netlist at or under 1 s of one core per simulated ns.
     - Each bench timed once on the extracted netlist, and the CI time of each step recorded against its budget.
     - 6

The same reviewer found ``tail_halved`` still caught, at slow only (221 mV
against the 300 mV ``swing`` row). The first review also corrected the
headroom table with the kit's VBE (0.81, 0.76 and 0.86 V at tt, slow and fast
and 0.88 V at slow_cold) and restated the simulation budget per simulated ns.
Neither point has an ID or a test of its own.

1.4 Spiral and its model
========================

Step 2 built the tank spiral, its lumped pi model (``gaitrip/inductor.py``
with the subcircuit ``inductor2``) and the project's extraction of cells with
spirals. The model was run over the geometries of the plan, and the points in
the list below bear on later steps. The figures are the model's at 30 GHz and
27 °C (``make doc`` and ``make check-spiral`` at commit 2be904c).

* A single turn of 100 µm inner diameter gives 256 pH, not the 400 pH of
  "gaitrip: 30 GHz Quadrature Injection-Locked Tripler on SG13G2" (Section
  3.1). The default spiral is therefore a single turn of 10 µm at 140 µm inner
  diameter, 401 pH and Q 15.3 by the model, 410 pH and Q 13.6 to 16.8 over the
  corners on the project's extraction.
* The turns' oxide capacitance, area and edge, is 60.7 fF, about 30 fF at each
  port, against the 4 fF that the node budget of Section 3.1 gives the spiral.
  The 401 pH is the reactance at LA and already holds that capacitance. At
  30 GHz it resonates with 70 fF, which leaves about 12 fF beside the budget's
  other 58 fF of loads, under the band bank's off-state floor of about 20 fF
  (B2). The tank would then sit near 28.5 GHz at the lowest code, so the
  sizing of step 4 must either take a smaller spiral (a single turn of 110 µm
  gives 290 pH and leaves 39 fF) or smaller loads. This is open for step 4.
* Two turns need their underpass on the innermost turn's flat side. With the
  project's crossing, two turns of 5 µm give at least 570 pH at Q 9.3, under
  the ``spiral_q`` limit, so no two-turn coil is a tank candidate. The
  two-turn cell ``spiral2`` is signed off for its drawing only.
* The kit's LVS deck extracted a two-turn coil whose TopVia2 had been removed
  as the same ``inductor2``, so an open underpass passes LVS. The coil check
  (``make check-coil``) and its ``[[fault]] underpass_vias_dropped`` were added
  for it.
* signoff's pex asks the project's extraction to hold half of the wiring
  capacitance that Magic finds in the whole layout. Magic counts the coil's
  metal (18.9 fF in ``spiral``), while the coil's capacitance is in the model,
  so the item is open with a ``tool:`` reason and ``spiral_q`` cannot run
  there. ``make check-spiral`` runs the bench on the project's extraction at
  the three corners in its place.

The hand-calculation tests of the model cover R5, and the subcircuit test
covers the model part of R6, as the table of Section 1.1 names. The rest of
R6 needs the tripler (step 4).

1.5 Mirror array and polyphase filter
=====================================

Step 3 built the NMOS mirror array and the RC-CR polyphase filter, each with
its bench, and signed both off alone. The figures below come from ``make``
(``signoff run signoff/primitives.toml``) at commit 25e4f99, on the netlists
that Magic extracted from the layouts. The cells are described in
``doc/mirror_array.rst`` and ``doc/ppf_array.rst``.

The filter's part of R3 is covered by that run. The ``ppf`` bench loads each
output pair with the planned limiter input (an npn13G2 pair of Nx = 4 on a
0.8 mA tail) and measured the amplitude balance of the ``ppf_balance`` row as
0.07 dB at tt, 1.64 dB at slow and 1.60 dB at fast, against the ±1.7 to
±1.8 dB that the review computed. The phase error of the ``ppf_phase`` row
was 0.09°, 0.06° and 0.15°. The rest of R3, the I3 imbalance that the split
leaves after the limiter and the I/Q error of the ring, needs the tripler
(steps 4 and 6). The points in the list below bear on later steps.

* The highpass output over the lowpass output is exactly jωRC while the four
  outputs carry equal loads, so the corners split the amplitudes and never the
  phases, and the limiter's input capacitance does not matter. Only unequal
  loads make phase error. An extra 4 fF on one output costs about 0.9° at tt
  in the unloaded schematic. The fault ``ppf_output_routed_long`` (120 µm
  of Metal2 on P0) read 1.64° to 2.25° with ``signoff sim`` on a patched copy
  of commit 9223f23, and it must fail ``ppf_phase``.
* The smallest differential drive that the limiter sees is 188 mV-pk at slow.
* The filter's input nodes feed both its I and its Q sections, so a source
  impedance on INP and INN couples the limiters and adds I/Q error. No
  testbench has one, and Section 1 of the README states the condition.
* The mirror's units run in weak inversion. At 0.3 V the largest error is
  0.81 % (fast), but at 0.2 V every output is 4.9 to 5.5 % short of its
  current. The sizing of step 4 must take this into account at the tail
  voltages that it prints, and the slow_cold crossing (step 7) was not run.
* The kit's LU.b rule wants a substrate tie within 20 µm of every NMOS, so the
  mirror's rows carry their own ties inside the guard ring.
* signoff notes that the ``ppf`` deck holds kit devices that are in no layout
  (the four npn13G2 of the limiter load). They stay in the bench until the
  limiter is drawn in step 4.

1.6 Sizing and the tripler schematic
====================================

The first part of step 4 built the sizing code (then ``gaitrip/sizing.py``,
now ``blocks/tripler/sizing/``, whose ``make sizing`` writes
``doc/sizing.rst``), the tripler's schematic (then ``blocks/tripler.py``, now
``blocks/tripler/netlist.py`` with its template), the band bank's
schematic, the limiter's base bias and the ``freerun`` bench, which
``signoff run signoff/tripler.toml`` runs in CI at tt, slow and fast. The
figures below come from ``make sizing`` at the commit that ``doc/sizing.rst``
names, and from ``make crossings`` (``signoff run
signoff/tripler_crossings.toml``) at commit 5f41e69. The list below gives the
run or test of this part that covers each finding it bears on, or the step
that will.

* R1 is covered in part by the limiter tables of ``make sizing``, which print
  I1, I3, h and the tail node at the seven conditions. With ideal tails h is
  0.198 at slow and 0.266 to 0.286 at fast. With the 24 mirror units on the
  tail, whose drain capacitance holds the tail node at 20 GHz, I1 rises and
  h falls to 0.075 at slow, so the limiter is no longer current-fed. The rows
  ``lock_range`` and ``reject_10g`` need the lock and locked benches (the
  next two parts of step 4), and D1 and D2 of Section 3 show both short.
* R2 is covered by ``freerun``. The ring starts at every band code at the
  three corners in CI and at the four crossings, always with Q leading I, and
  the code range straddles 30 GHz everywhere. The codes nearest 30 GHz are 7
  at tt, 4 at slow, 11 at fast, 5 at slow_cold, 11 at fast_hot_low and 7 at
  both passives crossings, so none is an end code. The edge rows wait for the
  lock bench.
* R3 is covered in part by the I3 imbalance of ``make sizing``. The limiter
  does not remove the filter's amplitude split: 1.5 dB at slow with ideal
  tails, and up to 4.0 dB at the crossings with the mirror on the tail. The
  ``iq_error`` row waits for the locked bench.
* R5 is covered by the tank tables of ``make sizing``. The spiral is 401 pH at
  Q 15.3 (13.9 at slow), the node holds 46.5 fF at tt without the bank, and
  the free-running swing at the code nearest 30 GHz is 361 to 434 mV-pk at
  the three corners.
* B2 is covered by the bank table of ``make sizing``. The kit's switch gives
  402 to 621 fs of Ron times Coff, the four-bit bank steps about 1.0 to 1.1 %
  per code, its floor is 22.7 to 25.1 fF and its own Q at the top code is 7.8
  at slow. The ``bank_q`` and ``bank_step`` rows of the cell wait for its
  layout (step 5). D3 of Section 3 finds the locked run at fast reaching the
  top code.
* S3 is covered by ``freerun``, whose inputs are held at zero, and by the
  offset budget of ``make sizing`` (15.1 mV at slow for 20 dB at the modelled
  Q_T, against 10.3 mV for the worst of 40 mismatch samples of the limiter
  pair). The supplies, IBIAS and the band pins are DC in the operating point,
  because the tail mirror's gate takes about 0.35 µs to charge, and Section 3
  gives the reasons. The ``reject_20g`` rows wait for the locked bench.
* S4 is covered by ``tests/test_tripler.py``
  (``test_lagging_stage_takes_the_leading_input_phase``), which holds the I
  limiter on P0 and P180 and the Q limiter on P270 and P90 while Q leads I,
  and by the lead that ``freerun`` prints at every code (87° to 92°). The
  signed I/Q phase of the locked bench will cover it on the ring.
* C1 is covered by the headroom table of ``make sizing``, which gives every
  tail node at the seven conditions against the mirror's own saturation
  voltage, where one unit's current falls 2 % under its saturation line
  (0.125 to 0.173 V for the NMOS units). The limiter's base follows VBE
  through the new bias network, and its tail node is 0.26 V at tt and 0.20 V
  at slow_cold, against 0.06 V with the study's VDD − 0.2 V. Every NMOS tail
  is above its saturation voltage, the tightest being the limiter's at
  slow_cold with 41 mV of margin. The bias network's PMOS outputs are under
  theirs at every condition (0.05 to 0.13 V of headroom against 0.16 to
  0.22 V), so they feed the diode as resistors rather than as current
  sources (D4). The crossing runs of the lock and locked benches come with
  those benches.

The sizing runs found the points in the list below.

* The loaded tank's Q_T without the negative resistance is only 3.5 to 4.0,
  because the coupling pair's collector-base capacitance works against R1 and
  R2 and the limiter's against the filter (0.81 and 0.79 mS at tt, against
  0.86 mS for the spiral). The formula therefore gives 3.4 to 4.5 % of lock
  range at the nominal code. These are small-signal losses, and the transistor
  lock range of the next parts decides.
* ngspice's notes on stderr once split a figure's line on the runner's shared
  pipe, at the same place on every run. ``gaitrip/measure/figures.py`` now
  reads figures from stdout alone and looks for errors in both streams
  (``tests/test_figures.py``).
* The first report's headroom table took the knee as a 2 % fall under the
  current at V_GS. That counted the output's own slope as a loss of
  saturation and flagged every limiter tail. The saturation line now carries
  the slope, and ``tests/test_sizing.py`` holds the knee of a tanh output with
  0 to 50 %/V of slope at one value.

``doc/limiter.rst`` gives the limiter's own characterisation with its bias
network, at the point of the plan's study.

1.7 Trap, notch and base bias
=============================

The second part of step 4 built the design of Section 4 into the schematic
and added the injected ring, the lock edges, the trap, the notch and the
tank's common mode to the sizing code (``blocks/tripler/sizing/locked.py``
and ``networks.py``). The figures below come from ``make sizing`` at the
commit that ``doc/sizing.rst`` names, and from ``make crossings`` (``signoff
run signoff/tripler_crossings.toml``) at commit 625284a, which has the same
schematic. The injected ring of the sizing code is not the locked testbench.
It has no calibration, settles 4 ns, watches 4 ns and takes the upper middle
code of the longest run of locked codes, so the rows still wait for the lock
and locked benches. The list below gives the run or test that now covers
each finding of Section 3 and the case C1.

* D1 is covered by Section 7.2 of the sizing datasheet. At the middle locked
  code the ring locks over 6.87 % (passives_low) to 7.99 % (slow), against
  3.0 % at slow before. The highest low edge is 28.894 GHz (tt), the lowest
  high edge 30.731 GHz (slow), and LR·Rj is 1.51 to 2.71 against the 0.6 that
  the two rows need.
* D2 is covered by Section 7.1. At the middle code the 10 GHz rejection is at
  least 25.6 dB (fast_hot_low) and the 20 GHz rejection at least 92 dB
  without mismatch. The rule of the upper middle code is kept.
* D3 is covered by Section 7.1. No run reaches code 0 or code 15 at any of the
  seven conditions. The runs go from codes 1 to 6 at slow to 7 to 13 at fast,
  and at tt the run is 4 to 8 around the nominal code 7. With every spiral
  capacitance 30 % low, code 15 locks at fast and fast_hot_low, and 30 % high,
  code 0 locks at slow (Section 7.4). That part of D3 is listed as a miss
  (``misses:bank_ends``).
* D4 is covered by the headroom table (Section 8). The tripler has no PMOS,
  and every NMOS tail is above its saturation voltage. The tightest is the
  limiter's drain at slow_cold with 68 mV of margin.
* D5 is covered by Section 7.3, which gives the peak Vce of every code of each
  run and of the code on each side. The largest is 1.259 V (fast, code 6,
  unlocked, next to the run), 0.141 V under the row, and inside a run it is at
  most 1.214 V. The bases on VDD lift the limiter's emitters at fast from
  0.26 to 0.38 V. The oscillator's current at fast was not lowered, because
  the mirror gives the same currents at every corner and a smaller cross pair
  costs the swing and the start-up at slow, so the cross pairs were raised
  to 0.65 mA instead. The swing at the middle code is 407 mV-pk at slow and
  562 mV-pk at fast.
* C1 is covered by the same table. The limiter's tail node follows VDD less
  VBE and is 0.230 V at slow_cold.
* R1 is covered by Section 3.1. Through the trap the limiter keeps 0.96 to
  1.05 of the ideal tail's I3, against 0.32 to 0.67 with the mirror's units
  alone.
* The ring starts at every code at the seven conditions, with Q leading I
  (Section 6, and ``make crossings``). The least free-running swing after
  4 ns is 81 mV-pk at slow, code 15, where the ring is still growing.

The sizing runs found the points in the list below.

* The tank's common mode resonates at 20.9 to 27.5 GHz, because the notch
  carries no common-mode current. At the top codes this lies near the
  limiter's 20 GHz line, where one node sees up to 141 Ω. The peak of 213 Ω at
  most is nearly resistive, the ring's 60 GHz line sees at most 30 Ω, and
  the peak Vce of Section 7.3 includes whatever the common mode adds. No row
  binds it.
* The spiral model keeps its 30 GHz series resistance at DC, so the operating
  point drops up to 21.5 mV across a trap, against 3.7 mV from the spiral's DC
  resistance. The drain margins are therefore on the safe side.
* At the ends of each run the I/Q error reaches 5 to 12° and the swing falls
  under 300 mV-pk (for example 171 mV-pk at slow, code 6). One code off the
  middle still keeps the swing and the 10 GHz rejection over their rows
  (Section 7.3), and a calibration that lands at an end of the run would not.

1.8 Calibration and the locked testbench
========================================

The third part of step 4 added the locked testbench (``[[bench]] locked`` of
``signoff/tripler.toml``), its calibration, its post script
(``gaitrip/measure/locked.py``) and the faults ``tail_halved`` and
``ppf_resistor``. The calibration runs in the same transient as the
measurement. Each step applies a band code with ngspice's ``alter``, settles
2 ns and tests the lock over 1 ns. The step is locked where the output's phase
against three times the input's, sampled at the output's first rising
crossing after each of ten input periods, moves by less than 0.3 rad, and
where the output frequency over 27 periods is within the same phase of
30 GHz. Otherwise the sign of the frequency error gives the direction. A
step that drifts by less than 2 rad is watched for one more ns, because a
ring still pulling in can read the wrong way, and a ring too slow for the
count steps down (finding G1 of Section 6). The search starts at code 7 and ends on the middle code of the run of locked
codes, the upper middle code for an even run, within 14 steps. The watch of
9 ns follows 5 ns of settling, and the post applies the lock test of
``gaitrip/measure/lock.py`` (0.1 rad over slices of two input periods, and a
30 GHz share of at least 0.7). The figures below come from ``signoff run
signoff/tripler.toml`` at commit 588991b, on the schematic, and from the
sizing datasheet, whose runs were made at commit 27ee692 and rendered again
from their saved results once the crossings had run. The list gives the
run or test that now covers each finding of Section 1.1 to 1.3 that the
locked testbench bears on.

* R4 is covered by row ``in_lock`` at tt, slow and fast, by
  ``tests/test_locked_post.py`` (a slip of one cycle inside the watch, a drift
  of 0.097 and 0.103 rad against the 0.1 rad limit, and the post's refusal of
  a missing, empty, short or garbled file) and by ``tests/test_calibration.py``
  (the step's lock test on planted phase ramps of 0.295 and 0.305 rad, a
  ±300 MHz offset and a ring at 40 GHz). The bisected edges and the lock-gate
  cases wait for the lock testbench.
* R7 is covered by row ``vce_peak``. The largest peak Vce is 1.218 V at fast,
  and Section 7.7 of the sizing datasheet gives it at the crossings.
* R8 is covered by ``[[fault]] ppf_resistor``. Section 7.6 of the sizing
  datasheet predicted it, and the fault was not caught: the I/Q error was
  1.53, 0.66 and 1.44° at tt, slow and fast. It stays planted and is
  listed as ``misses:ppf_resistor``.
* R9 and S3 are covered by rows ``reject_20g`` (at least 89.7 dB without
  mismatch) and ``reject_20g_mc`` (at least 39.5 dB over 40 samples). Every
  source of the testbench starts at zero. The input coupling (603 fF into the
  1.1 kΩ bias resistor) has a time constant of 0.66 ns, so the 5 ns settle
  before the watch is 7.5 of them. The first calibration step watches from
  2 ns, after 3 of them, while a sine that starts at zero leaves about 5 mV
  on the coupling.
* S4 is covered by row ``iq_error``, because the post takes the signed phase
  of Q against I and prints its magnitude. A swapped sense reads 176.4° in
  ``tests/test_locked_post.py``.
* B1 is covered by row ``in_lock`` and the printed band. The calibration chose
  codes 7, 4 and 11 at tt, slow and fast, none an end code, which are the
  middle codes of the runs that the sizing code's longer lock test finds.
* B4 is covered by Section 7.6 of the sizing datasheet, which gives the
  expected figure of each fault at tt, slow and fast before signoff plants it.
  ``injection_shrunk`` waits for the lock testbench.
* B5 is covered by the count of Section 5.1 below and the CI times of the
  closing note of this step.

1.9 Lock and pm testbenches
===========================

The fourth part of step 4 added the lock testbench (``[[bench]] lock``), the
pm testbench (``[[bench]] pm``), the Adler-type phase model of the tripler
with the planted lock-gate cases, and the fault ``injection_shrunk``. The lock
testbench calibrates the band as the locked one does, tests the carrier in
full (5 ns settle, a 9 ns watch and 0.1 rad of drift), brackets each edge by a
sweep of 0.75 % steps with the short test, and bisects it with full tests to
0.05 % of the carrier. The input frequency is moved with its phase held. Its
post (``gaitrip/measure/lock.py``) judges every full test again by slices of
two input periods and counts a test as locked only where both tests pass.
The figures below come from ``make crossings`` on the tree of commit f63cc7d,
whose tt, slow and fast runs are those of the sign-off, and from the sizing
datasheet rendered from them. The fault figures come from the sign-off of
``.ci/run`` on a clean clone of commit f63cc7d. The list gives the run or test that now covers each
finding that these testbenches bear on.

* R2 is covered by rows ``lock_low_edge`` and ``lock_high_edge``, met on the
  schematic at tt, slow and fast and at the four crossings. The highest low
  edge is 29.072 GHz (passives_low) and the lowest high edge 30.760 GHz
  (passives_high), against 29.7 and 30.3 GHz. Row ``lock_range`` is met with
  6.84, 7.86 and 7.17 % at tt, slow and fast and at least 6.50 % at the
  crossings (passives_low).
* R4 is covered by the four planted cases, run through the lock testbench and
  its post. The two with an edge moved outward by 0.15 % of the centre read
  6.144 % (low edge moved) and 6.137 % (high edge moved) in
  ``tests/test_lock_gate.py``. The two moved inward read 5.807 % and 5.818 %
  in the same runs and are the faults ``lock_gate_low`` and
  ``lock_gate_high``, which must fail ``lock_range``. Every recovered edge lies
  inside the model's own edge by 3 to 11 MHz at the output, within the
  15 MHz of the bisection's resolution. The test also runs two windows with
  one edge 0.1 % inside an edge row and the other 0.1 % outside it, both ways
  round, and each edge row reads on its right side.
  ``tests/test_lock_edges.py`` holds the post to synthetic searches: a slip
  late in the outermost locked watch moves the edge in, a slip inside the
  edge fails, a bracket 0.1 MHz past the resolution fails, and the test order
  does not matter. The pm testbench's post is held to an analytic 3×
  waveform (9.54 dB) and a 1× waveform (0 dB) in
  ``tests/test_phase_modulation.py``.
* R6 is covered by the formula agreement of the sizing datasheet (Section 4),
  taken at the band that the calibration chose with the loaded tank run at
  that code. The ratio of the testbench's range to the formula's is 1.14,
  1.53 and 1.11 at tt, slow and fast and 1.18 to 1.42 at the crossings, all
  within the factor of 2.
* B4 is covered by ``[[fault]] injection_shrunk``, which keeps one of the
  three limiter units per half and 14 of the 54 tail units. The lock range
  was 1.55 % at tt and 1.65 % at fast, and at slow the calibrated band did not
  lock at the carrier over the full watch, so the testbench gave a range of 0.
  The faults ``lock_gate_low`` and ``lock_gate_high`` were caught in the same
  run with 5.807 % and 5.818 %.
  The sizing code gives no prediction of this fault yet, so the part of B4
  that asks for one stays open.
* C1 is covered by ``make crossings``, which runs the lock, locked and pm
  testbenches at the four crossings with every binding row (sizing datasheet,
  Sections 7.7 and 7.8). No row is missed there.

The pm testbench reads a transfer of 9.46, 9.41 and 9.52 dB at tt, slow and
fast and 9.41 to 9.49 dB at the crossings, against 9.04 to 10.04 dB. The loss
under 9.54 dB (up to 0.13 dB at slow) is larger than the 0.05 dB that the plan
expects at 50 MHz, and its cause was not looked into. Near
an edge the ring was seen to ring for longer than the 5 ns settle (at slow,
at 9.5125 GHz, 0.11 rad by the deck's test and 0.08 rad by the slices), so
the two tests can differ there and the stricter one rules.

1.10 Sign-off runs within the simulated-time budget
===================================================

The budget work shortened the tripler's benches toward the counts of Section 8
of the plan. The locked testbench now probes one code past each end of the run
of locked codes that tt finds, settles 2 ns at the band (3 ns where the last
step slipped) and watches 5 ns, with the drift limit held at 0.1 rad per 9 ns.
Freerun runs at the nominal code only. The pm testbench modulates at 100 MHz and
watches one period after an 8 ns settle. The lock testbench is described below.
Findings H3 and H4 of the fourth review bear on this work, and the list gives
the run or test that covers each. The figures come from ``signoff sim
signoff/tripler.toml BENCH --schematic`` at tt, slow and fast, and with
``--samples 40`` at tt for the locked testbench, on the working tree that
became commit 1033535. The locked figures were compared with the same
command on commit 296822e, and the lock and pm figures with the runs of
``make crossings`` at tt, slow and fast that the sizing datasheet of commit
96f97a4 gives (Section 7.8 there).

* H3 is covered by the run count in Section 5 of the README, which gives every
  run of the tripler's sign-off with its simulated ns against the plan's count,
  the measured seconds of one core per ns, and the time of ``.ci/run`` on all
  cores and with ``taskset -c 0,1``. The maximum-step study
  (``make step-study``) ran the locked and lock testbenches at 0.25, 0.5 and
  1 ps at tt and fast. The locked testbench left its tolerances at 1 ps at both
  corners (swing 13 and 21 mV low) and keeps 0.5 ps. The lock testbench held
  its edges within 0.015 GHz at 1 ps at tt and fast, but at slow its
  calibration found no band with a 1 ps step, so it keeps 0.5 ps too, and the
  step is not the factor of 2 that Section 8 hoped for. The other minutes of the tripler's step (DRC,
  LVS, extraction) and the cost per ns of the split, extracted design cannot
  be measured before the layout exists, so the part of H3 that sets the counts
  from them stays with step 6. On two cores the tripler's spec and faults
  took 37.3 minutes in ``.ci/run`` on a clean clone of commit 2922942, down
  from 52.7 minutes at f63cc7d but over the 28 minutes aimed at
  (``misses:ci_budget``).
* H4 is covered by the lock testbench's three full tests at the carrier and
  0.4 % of the carrier either side of it, and the fit of
  ψ = ψ0 + asin((f − f0)/f_L) to their locked phase
  (``templates/benches/fit.j2``). ``tests/test_lock_search.py`` holds the fit
  to exact Adler phases (a symmetric window, the centre above and below the
  carrier, a falling phase, the points in reverse order, points near an edge)
  and to three equal phases and a phase that turns back, which it must refuse.
  The same file runs the whole search on the Adler model with a fixed injection
  phase: a symmetric window, windows off centre each way, windows whose lock
  strength changes by ±30 % across them so that the fit misses by more than the
  resolution, and a ring that never locks. Every edge is found within its count
  and within the resolution of the model's edge (0.1 % for the skewed windows,
  whose low-pass moves their edges by up to 0.07 %).

On the transistor ring the fit does not predict the edges. The ring's locked
phase spans 220 to 280° across its window rather than the 180° of the Adler
model, and near the carrier it bends the other way. The fit through the three
points therefore puts the edges 1.8 to 3.6 % of the carrier from where the
search finds them, at tt 9.95 and 11.80 GHz against 9.597 and 10.277 GHz at
the input (``misses:lock_fit``, held by an expected failure in
``tests/test_lock_search.py``). The search starts instead from the window that
tt gives, 4.03 % under and 2.77 % over the carrier. The short test of the
calibration brackets each edge in steps of 0.1 % of the carrier, and full tests
bisect it to 0.05 %. Each full test of an edge starts from 2 ns at the carrier,
because near an edge the verdict otherwise depends on the test before. On the
Adler model a test that followed a slip read unlocked 0.07 % inside the edge,
and at slow a test stepped from a locked neighbour passed 0.05 % further out
than one that jumped from the carrier. The fit is kept as a record at 28 ns a
run. Its points lie inside the window of the injection_shrunk copy at tt
(0.55 % under and 0.92 % over the carrier). At fast that copy's window runs
from 1.48 % under to 0.20 % over, so its upper point does not lock and
brackets that edge by itself. Where the first short test of an edge slips, the
window is narrower than tt's, and the search moves to the fit's edge, which on
the injection_shrunk copy at tt lay within 0.05 % (low) and 0.3 % (high) of
the edges found.

The comparisons with the testbenches as they stood are listed below.

* Locked, 40 samples at tt: in_lock and band equal in every sample, and the
  largest differences are 0.020° of I/Q error, 0.036 dB of 10 GHz and
  0.12 dB of 20 GHz rejection, 1.04 mV of swing, 0.0175 mA of core current and
  0.5 mV of peak Vce.
* Locked, tt, slow and fast: every figure within its tolerance except the
  20 GHz rejection, which moved from 92.3, 89.7 and 101.8 dB to 87.3, 82.2 and
  99.2 dB. In a balanced ring without mismatch this figure is the DFT's floor,
  60 dB over the 20 dB row. It moves by several dB with any change of the
  transient: a run with the new calibration and the old 9 ns watch still read
  90.2, 84.8 and 100.4 dB. A longer run would not restore it, so the 5 ns
  watch is kept. Over the 40 samples, where the figure is 39 to 63 dB and set
  by mismatch, it moved by 0.12 dB at most.
* Lock: tt 28.791 and 30.831 GHz against 28.791 and 30.830 GHz, slow 28.551
  and 30.891 GHz against 28.552 and 30.886 GHz, fast 28.761 and 30.891 GHz
  against 28.749 and 30.886 GHz, all within 0.015 GHz (0.05 % of the carrier).
  These are the edges as read, before the trapezoidal correction.
* Pm: 9.440 dB at tt against 9.463 dB, and 9.405 and 9.499 dB at slow and
  fast against 9.411 and 9.519 dB. At a 2 ns settle the slow figure read
  9.570 dB, because the drift left after the settle bends over one period and
  the fit reads the bend as modulation, so the settle is 8 ns.

------------------------------------------
2 Cases from the second review of the plan
------------------------------------------

The second review of the plan has one case so far. It was found by reading
the plan, without simulation.

2.1 Case C1, the crossings run only the free-running bench
==========================================================

"gaitrip: 30 GHz Quadrature Injection-Locked Tripler on SG13G2" (Section 1.2)
runs each block's shortest bench once at the crossings. For the tripler that
bench is ``freerun``, which has no injection and no binding row.

At slow_cold the supply is 1.14 V and VBE is 0.88 V. With the study's limiter
base bias of VDD − 0.2 V, the limiter's tail node sits near
1.14 − 0.2 − 0.88 = 0.06 V, well under the 0.2 V at which the tail mirrors are
sized to stay in saturation. The tail mirror is then deep in triode, the
injected current collapses, and the lock range narrows or lock is lost.
``freerun`` still oscillates at that crossing and the three signed-off corners
pass, so the crossing run as planned would not show the failure.

When the case was written the tripler was not built, and nothing was
simulated for it. The rule is carried into the plan of the crossing study. At every crossing
the ``lock`` and ``locked`` benches run with their binding rows, not only
``freerun``, and the limiter's tail voltage at slow_cold is added to the
headroom table of the sizing code. The headroom entry is in the sizing code
of step 4 (Section 1.6), and ``make crossings`` runs the lock, locked and pm
benches at every crossing (Section 1.9), where every binding row is met on
the schematic.

------------------------------------
3 Review of the sizing and schematic
------------------------------------

The first part of step 4 changed the plan in seven places, so it was reviewed
by one reviewer who had no part in it and was given only the requirements, the
plan and the proposed changes. The changes were the following.

* R1 and R2 are 1 kΩ rppd in series from the other stage's outputs into the
  coupling-pair bases. Without them the ring was bimodal in the sizing runs:
  both rotation senses were stable, the start-up kick chose, and at fast the
  ring ran with Q lagging I about 6 % lower in frequency. The other reading of
  "cross-connected feedback resistors" (a resistor from the other stage's
  output to this stage's opposite output) picked no mode at 1 to 16 kΩ and cost
  swing.
* The tank has no de-Q resistor. The bank's switches, the limiter and the
  mixer port load the tank already, and the 10 GHz rejection is the tighter
  row.
* The limiter runs 1.2 mA per stage, and every HBT is Nx = 1 (the limiter two
  units per half). A limiter of Nx = 4 cut the free-running swing from about
  407 to 242 mV, because its collector-base capacitance works against the
  filter's capacitive output impedance at 30 GHz and loads the tank.
* The tank is the signed-off spiral (401 pH, Q 15.3) with a four-bit
  single-ended bank of 3.3 fF units and 4.2 µm switches. Each bit's units share
  one bottom plate and one switch, written with the kit device's own
  multiplier.
* The benches hold VDD, IBIAS and the band pins at their DC values in the
  operating point. The tail mirror's gate capacitance (81 units of 40/2 µm)
  takes far longer than a run to charge from the 50 µA reference, so a ring
  whose supplies rise from zero does not start in 4 ns. The injection source
  and the kick still start at zero, so no coupling capacitor holds an offset
  (S3).
* The tail mirror is written with one kit instance per output and the kit
  device's own multiplier. This cut the simulation cost about threefold.
* The limiter's base bias is a PMOS mirror feeding a diode-connected npn13G2
  at the limiter's emitter density on an 833 Ω rppd (0.25 V), decoupled by a
  2.4 pF cap_cmim (C1).

The reviewer swept every band code at 10 GHz input at the seven operating
conditions (112 runs), then stepped the output frequency at the middle of each
run of locked codes, with a 4 ns settle and a 4 ns watch, and judged lock by a
drift under 0.1 rad of the output phase against three times the input phase.
The edges are brackets of 0.15 to 0.3 GHz, not bisected values. The findings
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Step
   * - D1
     - high
     - At the middle locked code the ring locks over 3.0 to 4.0 % at slow (code 4, locked 29.40 to 30.30 GHz) and 4.5 to 5.5 % at tt (code 7, 29.40 to 30.75 GHz), and under 6 % at slow_cold and fast_hot_low. Only fast (code 11, 29.1 to 31.2 GHz) holds 6 %.
     - Fixed on the schematic by the trap, the notch and the wider limiter (Section 1.7). Before that, lock range times 10 GHz rejection stayed roughly constant, and at slow it was under 0.04 × 9.2 = 0.37 against the 0.6 that both rows need. A lever that raises I3/I1 or lowers the tank impedance at 10 GHz is needed (a differential 10 GHz trap across each tank, or a narrower-pulse injector), shown at slow on the lock and locked benches before layout.
     - Rows ``lock_range``, ``lock_low_edge`` and ``lock_high_edge`` (``tripler:spec:lock_range`` and the edges).
     - 4
   * - D2
     - high
     - 10 GHz rejection at the calibrated code is 19.5 dB at slow (code 4), 19.2 dB at fast_hot_low (code 11) and 19.8 dB at passives_high (code 7). tt passes by 0.6 dB. At fast the locked run is codes 8 to 15, and code 11 gives 21.0 dB while code 12 gives 19.9 dB.
     - Fixed on the schematic with D1 (Section 1.7). The calibration takes the upper of two middle codes, which has the lower swing and peak Vce.
     - Row ``reject_10g`` on bench ``locked`` (``tripler:spec:reject_10g``).
     - 4
   * - D3
     - medium
     - At fast the run of codes that lock at 30 GHz goes from 8 up to the end code 15, which still locks (85.4°, 15.6 dB). Slow locks at codes 3 to 5 and fast_hot_low at 8 to 14.
     - Fixed at the nominal values with a larger bank unit (Section 1.7). With the spiral capacitance 30 % off, an end code still locks, which is listed as ``misses:bank_ends``.
     - Printed ``band`` of bench ``locked``. The free-running table of ``make sizing``.
     - 4
   * - D4
     - medium
     - At slow_cold the bias PMOS has 49 mV of headroom, the diode takes 230 µA instead of 300 µA, and the limiter's tail node is 0.202 V with 1.093 mA (9 % short). Elsewhere the headroom is 93 to 129 mV.
     - Fixed. The limiter's bases sit on VDD and the tripler has no PMOS (Section 4). VDD less the limiter's VBE left no PMOS headroom at slow_cold with any drop that also kept the NMOS tail in saturation.
     - Headroom table of ``make sizing``. Crossing runs of bench ``locked`` (``study:crossings``).
     - 4, 7
   * - D5
     - medium
     - At fast, with injection on and the ring unlocked at codes 0 and 1, the limiter's peak Vce is 1.417 and 1.415 V. At the locked code 11 it is 1.307 V.
     - Open for the locked bench. The calibration and the power-up reset start at the nominal code, not at code 0, and peak Vce is also watched over the calibration steps. On the schematic the codes next to each run stay at or under 1.259 V (Section 1.7).
     - Row ``vce_peak`` on bench ``locked``.
     - 4
   * - D6
     - medium
     - The schematic costs 3.6 s of one core per simulated ns (tt, code 15, two runs at once) and 5 to 9 s with eight at once. The plan's 2 100 ns of spec runs would take about 63 minutes on 2 cores against 30 minutes for the tripler's whole sign-off.
     - Open. Profile the schematic before extraction (the self-heating HBTs, the PSP switches and the mirror outputs are the candidates), and record the measured cost in each step.
     - CI time of each step against its budget (plan, Section 8).
     - 4, 6

Three of the changes held on the cases that the reviewer ran, and the other
rows passed at the calibrated codes.

* Mode selection by R1 and R2 held. A Q-lags-I current forced for 1 ns and
  then released flipped back to Q leading I (89.3° to 90.2°) within about
  0.5 ns at all seven conditions, and with injection after the forcing tt,
  slow and fast locked at 89.6°, 89.6° and 90.3°.
* The DC start hides no failure that a run can show. The mirror alone reaches
  99 % of its current 0.32 to 0.37 µs after IBIAS steps on, so the part needs
  at least 0.5 µs before its calibration.
* The merged mirror changes no figure. Operating points agree to the printed
  digit, and the free-running figures at tt code 15 agree (27.902 GHz), at 2.9
  times the speed.
* At the calibrated codes the swing was at least 497 mV-pk, the I/Q error at
  most 1.0°, the 20 GHz rejection at least 77 dB without mismatch, and the
  core current at most 4.9 mA.

The cross pair's base-collector junctions are forward-biased by 0.50 to
0.76 V while locked, and 0.95 V at fast code 0. No row binds it. The reviewer
did not run the mismatch rows, the PM transfer, the offset budget, the
calibration itself, the drift study, bisected edges with the plan's 5 ns
settle and 9 ns watch, a start from noise without a kick, or the plan's
3 kΩ de-Q.

-------------------------------------------
4 Review of the trap, notch and base bias
-------------------------------------------

The second part of step 4 took the third variant of "gaitrip: 30 GHz
Quadrature Injection-Locked Tripler on SG13G2" (Section 3.6) into the
schematic and changed the plan in the places listed below.

* A trap resonant near 20 GHz sits between each limiter's mirror output and
  its common emitter: a two-turn TopMetal2 spiral (6 µm wide, 100 µm inside,
  898 pH series) in parallel with a 6 µm cap_cmim (55 fF).
* A symmetric 10 GHz notch sits across each tank: a two-turn spiral (6 µm
  wide, 140 µm inside, 1.34 nH, single-ended self-resonance 35.5 GHz by the
  model) between two 15.75 µm cap_cmim of 375 fF, with a 10 kΩ rppd from each
  spiral port to VSS as the DC return of the floating spiral. The study's
  notch had three turns and a self-resonance of 29.2 GHz.
* The limiter has three Nx = 1 units per half at 2.1 mA per stage.
* The limiter's bases sit on VDD through the polyphase filter's bias
  resistors, and the VBE-tracking bias network (PMOS mirror, diode and rppd
  drop) is no longer in the tripler. VDD less the limiter's VBE is only about
  0.25 V at slow_cold, which cannot hold the NMOS tail (0.16 V of saturation
  voltage) and a PMOS source (0.13 to 0.22 V for PMOS of 320 to 2560 µm at
  100 µA) in saturation together, so finding D4 could not be met with the
  network. With the bases on VDD the limiter's emitters sit at VDD − VBE like
  the cross pair's, which also lifts them at fast and lowers the peak Vce.
* The oscillator runs 0.65 mA in each cross pair and 0.3 mA in each coupling
  pair (m = 0.46), against 0.5 and 0.25 mA before, so that the ring starts at
  every code at slow and the locked swing at slow stays above 300 mV-pk.
* The tank spiral is one turn of 10 µm at 115 µm inside, and the bank has four
  bits of 8 fF cap_cmim units on 10.5 µm, five-finger switches.

One reviewer, who had no part in the design and was given only the
requirements, the plan and the change above, worked cases on an earlier set
of values (tank spiral 123 µm inside, bank units of 9.5 fF on 12.5 µm
switches, cross pairs at 0.6 mA). The reviewer drove the sizing code's
injected-ring bench (``blocks/tripler/sizing/locked.py``) and AC runs from
scripts that are not kept in the repository, on the working tree that became
commit 625284a, with at most three ngspice runs at a time. The findings are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Step
   * - T1
     - high
     - With the reviewed values the bank is misplaced. At slow only code 0 locks, tt locks at codes 0 to 3 and five of seven conditions touch code 0, while code 7 free-runs at 27.34 GHz at tt.
     - Fixed. The tank spiral and the bank unit were chosen again from scans of the injected ring, which gave the values listed above.
     - Section 7.1 of the sizing datasheet (``make sizing``), whose runs of locked codes are given in Section 1.7.
     - 4
   * - T2
     - high
     - With every spiral capacitance 30 % high, slow and slow_cold have no locked code at all with the reviewed values, and 30 % low moves the tt run by about 1.5 codes.
     - See Section 1.7 for the design's result.
     - Section 7.4 of the sizing datasheet.
     - 4
   * - T3
     - high
     - The lock test passes a ring that free-runs 5 GHz low. At tt code 14 the output holds 187 mV at 25.00 GHz and 58 mV at 30 GHz, and the phase drift reads 0.078 rad. A slice of two input periods has a null 5 GHz from 30 GHz in its transform, so the 25 GHz ring is not seen. At slow two such codes would make a false run longer than the real one.
     - Fixed. The lock test also needs the 30 GHz amplitude of every slice to be at least 0.7 of its half peak-to-peak (``gaitrip/measure/lock.py``). The calibration of the locked bench must use the same test.
     - ``tests/test_lock_measure.py`` (``test_ring_one_input_frequency_off_is_not_locked`` and the share limit cases).
     - 4
   * - T4
     - medium
     - In 6 mismatch samples at tt at the upper middle code of the reviewed values, the I/Q error was +5.06° and −5.72° in two of them. With only the HBT sections mismatched it was 2.32 and 2.76°, and with MOS, RES or CAP alone at most 0.21°, but the draws differ between those runs.
     - Open. The 40 samples of the ``iq_error_mc`` row run on the locked bench. Where the row misses, the pair that carries the error (limiter, cross or coupling) is enlarged or its common centroid improved.
     - Row ``iq_error_mc`` (``tripler:spec:iq_error_mc``).
     - 4, 7

The cases below held on the reviewed values.

* With the bases on VDD the limiter's base-collector junction was forward
  biased by at most 0.467 V in any run. The cross pair's reached 0.867 V at
  fast code 0 and 0.699 V at fast_hot_low, where one Nx = 1 device at 0.6 mA
  loses 0.16 % and 0.2 % of its collector current.
* The limiter drain was at least 0.262 V at slow_cold and 0.351 V at slow. The
  trap drops 2.8 mV at −40 °C and 4.5 mV at 85 °C at 2.1 mA.
* The trap's peak lies at 20.29 GHz at tt, 19.53 GHz at slow and 21.13 GHz at
  fast, with 794 to 1144 Ω at 20 GHz. The notch's dip lies at 9.84 GHz at tt,
  9.41 GHz at slow and 10.35 GHz at fast.
* One notch capacitor 2 % larger than the other left 103.3 dB of 20 GHz
  rejection at tt and 94.2 dB at fast. The kit's mismatch sigma of a 15.75 µm
  cap_cmim is 0.064 %. The 20 GHz rejection over the 6 samples was 43.9 to
  54.6 dB.
* The tank's common mode resonates at 20.4 to 26.0 GHz over the codes, with a
  peak of 176 to 239 Ω that is almost resistive. Locked, the common mode
  carried at most 9.0 mV at 20 GHz and 12.9 mV at 60 GHz.
* The peak Vce was at most 1.310 V (fast code 0, unlocked, next to the run)
  and 1.258 V inside any run. The supply was 5.89 to 6.81 mA.

The reviewer did not run bisected lock edges, supply noise into the limiter
bases, the 40-sample Monte Carlo, the crossings or the ±30 % capacitance at
fast and fast_hot_low on a centred design, the PM bench, temperature drift or
the stress on the bank switches.

-------------------------------------------
5 Cases from the third review of the plan
-------------------------------------------

The third review of the plan read Section 3.6 (the trap, the notch, the wider
limiter and the larger tank spirals) and found the four cases of the table
below. Each now has a test or a run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - ID
     - Severity
     - Case
     - Test or run, and what it gave
     - Status
   * - E1
     - high
     - The notch spiral near its self-resonance makes the tank's loading at 30 GHz hang on capacitance that the model leaves out.
     - Section 7.5 of the sizing datasheet runs each spiral as the circuit drives it. The notch spiral, now two turns between two 375 fF capacitors, resonates at 47.99 GHz differentially, 6.6 % over the 45 GHz bound. With every spiral capacitance 30 % high it falls to 42.37 GHz. Section 7.4 runs the end codes with the capacitance moved by ±30 %.
     - Listed. With the capacitance 30 % low code 15 locks at fast and fast_hot_low, with it 30 % high code 0 locks at slow and the notch resonates under 45 GHz (``misses:bank_ends``, ``misses:notch_resonance``).
   * - E2
     - high
     - With runs of 7 to 11 codes a search from one side costs seven or more steps.
     - ``tests/test_calibration.py`` runs the search of ``templates/benches/calibration.j2`` in ngspice on planted maps. Runs of 1, 7 and 11 codes at the bottom, middle and top of the bank give the right code in 4 to 11 steps, every one of the 136 possible runs within the limit of 14, and a map with no locked code gives band −1 in 4 or 5 steps. On the schematic the search took 6 or 7 steps on the clean design and up to 14 on a fault (Section 5.1).
     - Covered.
   * - E3
     - high
     - A rule that picks by rejection needs a spectral figure and chose a code at fast that missed the peak Vce row.
     - ``tests/test_calibration.py`` runs even and odd runs at both ends of the bank with a planted rejection in both orders on the two middle codes, and the search takes the upper middle code each time. At slow the run is 1 to 6 and the band is 4, whose swing is 477 mV-pk against the 300 mV-pk row.
     - Covered.
   * - E4
     - medium
     - Halving only the ring's tails leaves about 0.7 of the swing, which passes the 300 mV-pk row.
     - ``[[fault]] tail_halved`` keeps two of the four fingers of every output unit of the tail mirror, which halves each tail exactly (27.0 against 54.0 µA at tt by a DC run). Section 7.6 of the sizing datasheet predicted 337, 269 and 361 mV-pk at tt, slow and fast at the clean band, with the reference halved instead. The locked testbench with the fault applied (``signoff sim signoff/tripler.toml locked --samples 0`` on a copy of commit 7b9a3ea) calibrated to codes 7, 8 and 11 and gave 316, 89 and 340 mV-pk. At slow the weakened ring locks at every code, so the calibration takes code 8, far from the tank's centre.
     - Caught at slow only, which fails the ``swing`` row. At tt and fast the swing stays over 300 mV-pk, as predicted. A first patch that drew each output at w = 20 µm with four fingers cut the tails to 0.40 of their current and was caught at every corner, so it was replaced by the exact half.

5.1 Simulated time of the tripler's sign-off
============================================

The count below is taken from the calibration records of ``signoff run
signoff/tripler.toml`` at commit 588991b. Each locked run simulates 3 ns a
calibration step (4 ns where the step is watched again), then 5 ns of settling
and the 9 ns watch. The tail_halved runs are those of the first patch, whose
calibration took 9 to 14 steps. The count is given in the table below.

============================  ====  ==============  =============
Runs                          Runs  Steps each      Simulated ns
============================  ====  ==============  =============
locked, tt, slow and fast     3     6 to 7          102
locked, 40 samples at tt      40    7               1406
tail_halved, three corners    3     9 to 14         151
ppf_resistor, three corners   3     6 to 7          99
freerun, tt, slow and fast    3     16 codes        192
Total                         52                    1950
============================  ====  ==============  =============

Each run was timed from its folder's first and last files. The whole count
took 4573 s of one core, 2.35 s per simulated ns, with eight runs at once while
the sizing study ran six more on the same 8 cores. Alone on the machine, with
eight runs at once, the first run of the locked testbench (on the tree that
became commit 2414e5a) took 1.56 s per simulated ns, against the 1 s of the
plan's Section 8. At that cost the count needs about 25 minutes on two cores.
The time of the tripler's sign-off on two cores is given in the closing note
of this step against the 30 minutes of the budget.

--------------------------------
6 The I/Q error over mismatch
--------------------------------

The first run of ``iq_error_mc`` (``signoff run signoff/tripler.toml`` on the
tree that became commit 2414e5a, with the coupling pair still at 6 units, the
design of Section 1.7) missed the row. Over the 40
samples at tt the signed I/Q error had a sigma of 2.92°, and 5 samples were
over 5°, the worst 6.33°. Runs of 16 samples at code 6 with the mismatch of
one device family at a time gave the sigmas of the table below.

==================  =========
Mismatch            Sigma (°)
==================  =========
All families        3.02
npn13G2 alone       3.66
sg13_lv_nmos alone  0.07
cap_cmim alone      0.20
rppd alone          0.23
==================  =========

The kit's npn13G2 mismatch scales each instance's whole area by a Gaussian of
10 % sigma, whatever its size, so the pairs' capacitances on the tank nodes
differ between the stages and detune one stage from the other. A larger or
split pair adds capacitance in proportion and does not lower the mismatch
between the stages, so the fix acts on the pull between the stages instead:
the coupling pair's current (quadrature coupling) and the limiter's current
(injection). The circuit changes were run with ``signoff sim
signoff/tripler.toml locked --samples 40`` (16 for variant 2) in copies of
the tree of commit 2414e5a with the design values changed, and the lock range
at tt with the sizing code's bisection (``locked.edge``) at the calibrated
band. They are given in the table below.

===========  ========  =======  ====  ===========  =========  ==============  =========
Variant      Coupling  Limiter  m     Samples      Worst (°)  Lock range tt   Core tt
===========  ========  =======  ====  ===========  =========  ==============  =========
Design 1.7   0.3 mA    2.1 mA   0.46  40           6.33       6.89 %          6.54 mA
1            0.6 mA    2.1 mA   0.92  40           4.93                       7.19 mA
2            0.3 mA    2.7 mA   0.46  16           5.22                       7.73 mA
3 (chosen)   0.6 mA    2.7 mA   0.92  40           4.83       6.60 %          8.41 mA
4            0.8 mA    2.1 mA   1.23  40           4.43       4.23 %          7.63 mA
5            1.0 mA    2.1 mA   1.54  40           4.09                       8.07 mA
6            0.6 mA    3.0 mA   0.92  40           4.79       7.92 %          9.02 mA
===========  ========  =======  ====  ===========  =========  ==============  =========

The quadrature coupling is the lever, and the limiter's current does little
for the error. A first review of variant 4 (below) found that more coupling
current loads the tank and lowers the injection ratio, so the lock range fell
to 4.2 to 4.9 % at every condition it ran. Variant 3 adds limiter current to
win the range back, and was taken (commit 27ee692). Its samples keep the row
by 0.17°, the thinnest margin of any row, and the worst sample is the same
one (sample 25) in every variant. Variant 6 gives more range for 0.6 mA more,
and a second review found its calibration failing at slow (G1 below).

Variant 4, and then variants 3 and 6, went to a reviewer who had only the
requirements, the plan and the proposal, and who ran the cases in copies of
the project. The findings (F for variant 4, G for variants 3 and 6) are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 40

   * - ID
     - Severity
     - Failing case
     - Disposition
   * - F1
     - high
     - Variant 4 locks over 4.23 % at tt, 4.90 % at slow and 4.58 % at fast at the calibrated band, against the 6 % row (the design of Section 1.7 gave 6.89, 7.99 and 6.97 %). Q_T fell from 4.25 to 3.74 at tt.
     - Variant 4 was dropped. Variant 3 locks over 6.60 % at tt, 7.76 % at slow and 7.07 % at fast by the same bisection.
   * - F2
     - medium
     - With m = 1.23 the plan expects the transistor range to be (π/2)·√(1 + m²) = 2.49 times the formula's, outside the factor of 2 of its acceptance. The measured ratio was 1.05.
     - See G2.
   * - F3
     - medium
     - Variant 4 leaves the carrier 2.4 % over the low edge and 1.9 % under the high edge at tt, under the 3.3 % by which the plan moves the window over temperature.
     - Dropped with variant 4. See G6 for variant 3.
   * - F4
     - low
     - Variant 4's coupling tails sit at 0.238 V at slow_cold, 0.076 V over saturation, and carry 7 % under their current.
     - Variant 3's coupling tails sit at 0.247 V (G5).
   * - F5
     - low
     - ``signoff/pending`` and the sizing datasheet still gave the earlier mirror and currents.
     - Both follow variant 3 now.
   * - G1
     - high
     - Variant 6 ends its calibration at slow with band −1. Code 7 read a beat of +111 MHz while still pulling in, so the search went up to code 10, where the ring free-runs at 27.33 GHz and 28 rising edges do not fit in the 1 ns watch. The step gave no direction and the search stopped. Variant 3 and the design had the same weakness.
     - Fixed in commit 78b925c. A step whose count does not fit the watch while the output runs steps down, and a step that drifts by less than 2 rad is watched for one more ns. ``tests/test_calibration.py`` covers both (a 25 GHz output, and an output pulling in during the watch). Variant 6 at slow then watched code 7 twice, read the ring as fast, and calibrated to code 4 (run 1 to 6) in 6 steps.
   * - G2
     - medium
     - m = 0.92 breaks the m ≤ 0.5 of the fixes of R2 and R6, and the plan's expected ratio (π/2)·√(1 + m²) = 2.14 lies outside the factor of 2. Worked with the tank of the design of Section 1.7, the formula gives 6.37 % at tt, and the measured ranges are 1.04, 1.15 and 1.11 times that at tt, slow and fast.
     - Accepted. The acceptance (a factor of 2) holds, and the m/(2 Q_T) centring of R2 is no longer used, because the band bank places the window. The formula study stays listed (``study:formula_agreement``).
   * - G3
     - low
     - The I_osc taken for G2 (0.893 mA) is more than the tails can give, (2/π)(0.65 + 0.6) = 0.796 mA.
     - Left to the formula study.
   * - G4
     - low
     - The core draws 8.41 mA at tt and 8.73 mA at fast, against the 3.5 mA of the plan's current budget. Variant 6 reached 9.34 mA at fast.
     - The ``core_current`` row (10 mA) holds at every condition (Section 7.7 of the sizing datasheet).
   * - G5
     - low
     - At slow_cold the limiter drain is 0.217 V, 55 mV over the mirror's saturation voltage, and every tail runs 6.5 to 8.4 % under its nominal current there, more than the 5 % of the mirror's own ratio row.
     - Accepted. The locked rows hold at slow_cold (Section 7.7). The mirror's row is qualified at 0.3 V on its own bench.
   * - G6
     - low
     - No failing case. At tt the window centre moves 1.3 % between −40 °C at 1.26 V and 85 °C at 1.14 V, both ends calibrate to code 7 and lock with every row met, and the cold range is 6.38 %.
     - The drift study stays listed (``study:drift``).

The reviewers also found the cases below clean for variant 3: start-up at
all 16 codes at tt, slow and fast with Q leading I by 89.88 to 90.18°, no
locked run reaching code 0 or 15, and a peak Vce of at most 1.225 V at the
crossings. The 159-unit mirror of variant 3 was not drawn or checked.
