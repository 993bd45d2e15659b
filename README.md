# gaitrip

gaitrip is a Python library of layout primitives for the IHP SG13G2 process, drawn by the project's own code and signed off cell by cell. The library is proved on a 30 GHz quadrature LO for a receiver. The LO is a sub-harmonic injection-locked tripler (10 GHz in, 30 GHz I and Q out) on npn13G2 HBTs with sg13_lv_nmos and sg13_lv_pmos bias at 1.2 V, followed by the double-balanced I/Q mixer that it drives.

## 1 Status

The table below lists the cells built so far. Every other cell, row and study is on the open-items list `signoff/pending`, which CI prints.

| Cell | Generator | Contents |
|---|---|---|
| hbt_pair | gaitrip/primitives/hbt_pair.py | common-centroid npn13G2 pair, A B B A with a shorted dummy at each end, inside a guard ring |
| guard_ring | gaitrip/primitives/guard_ring.py | closed p+ substrate ring (Activ, pSD, Cont, Metal1) tied to VSS |
| spiral | gaitrip/primitives/spiral.py | tank spiral: one octagonal TopMetal2 turn, 10 µm wide, 140 µm inside, in a substrate ring |
| spiral2 | gaitrip/primitives/spiral.py | two-turn spiral with a TopMetal1 underpass, 5 µm wide, 56 µm inside, in a substrate ring |
| mirror_array | gaitrip/primitives/mirror_array.py | sg13_lv_nmos bias mirror, 63 units of 40/2 µm (4 fingers) in 7 rows around a diode-connected reference, inside a guard ring |
| ppf_array | gaitrip/primitives/ppf_array.py | single-stage RC-CR polyphase filter for 10 GHz, four rppd and cmim sections in a 2 x 2 common-centroid array, with its input coupling and output bias, inside a guard ring |

The pair's ports are given in the table below.

| Port | Description |
|---|---|
| C1, C2 | collectors of the two halves (Metal3) |
| B1, B2 | bases of the two halves (Metal3) |
| E | common emitter (Metal3) |
| VSS | guard ring and substrate (Metal1) |

The mirror array carries 50 µA per unit. Its reference is the central unit, and every output's units are placed in pairs that are point-symmetric about it, so that each output's centroid is on the centre (the two outputs of five units are off it by a fifth of a unit pitch). Each row ends in a shorted dummy on VSS. The dummies are left out of the schematic, because signoff's LVS matches the cell with and without them. Every row's source rail lies on a substrate tie, since the kit's LU.b rule wants a tie within 20 µm of every device and the ring alone is further than that from the middle rows. The mirror's ports are given in the table below.

| Port | Units | Description |
|---|---|---|
| IBIAS | 1 | reference current in, and every gate (Metal2) |
| CROSS1, CROSS2 | 10 each | output drains (Metal2) |
| COUPLING1, COUPLING2 | 5 each | output drains (Metal2) |
| LIMITER1, LIMITER2 | 16 each | output drains (Metal2) |
| VSS | | sources, guard ring and substrate (Metal1) |

The filter's ports are given in the table below. Its sections are 250 Ω and 63.6 fF (pole at 10 GHz), sized by the generator from R and the pole with the kit's typical model terms. The coupling capacitors are 20 x 20 µm (603 fF) and the bias resistors 1.1 kΩ. Every section capacitor has its top plate on its output. The four sections are one drawing mirrored into the corners of the array, so that the outputs have the same wiring, and a TopMetal1 cross on BIAS screens them from each other.

| Port | Description |
|---|---|
| INP, INN | 10 GHz differential input, on the bottom plates of the coupling capacitors (Metal5) |
| P0, P90, P180, P270 | the four phases, P90 leading P0 (TopMetal1) |
| BIAS | DC level of the outputs, fed from outside (Metal5) |
| VSS | guard ring, substrate and resistor bulk (Metal1) |

The tripler exists as a schematic only, rendered by `blocks/tripler/netlist.py` from the design values in `blocks/tripler/design.py` and built from the primitives' own subcircuits. Each of its two stages has a spiral per side to VDD, a four-bit band bank on each tank node, a symmetric 10 GHz notch across the tank (`gaitrip/primitives/notch.py`), a cross-coupled pair, a coupling pair driven through R1 and R2 by the other stage, and a limiter on one pair of filter phases whose tail runs through a 20 GHz trap (`gaitrip/primitives/tail_trap.py`). The polyphase filter, whose bias pin holds the limiters' bases on VDD, and the tail mirror (a 159-unit `mirror_array`) are shared. Its ports follow the table below.

| Port | Description |
|---|---|
| VDD, VSS | 1.2 V supply and ground |
| INP, INN | 10 GHz differential reference, 400 mV-pk from an ideal voltage source, AC-coupled inside |
| IBIAS | 50 µA reference current into the pin |
| B3 to B0 | band code, CMOS levels, set by the calibration |
| LOIP, LOIN | I output, stage 1 tank |
| LOQP, LOQN | Q output, stage 2 tank, leading I by 90° |

Every figure is for INP and INN driven from ideal voltage sources. Source impedance adds I/Q error, and from 50 Ω per side the I/Q error fails the 5° row at slow.

The tripler's benches are `freerun` (no injection; the nominal band code in sign-off, every code in `make crossings` and the sizing study), `locked`, `lock` and `pm`. The locked bench (`templates/benches/locked.sp.j2`) emulates the power-up calibration in the same transient. Each step applies a band code, settles 2 ns and tests the lock over 1 ns. The search starts at the nominal code, probes one code past each end of the run of locked codes that tt finds (codes 5 to 9) and then the end itself, moves both ends with the first locked code where the nominal one does not lock, and widens or narrows only where an end is not found there. It ends on the middle code of the run (the upper middle code for an even run). The ring is then settled 2 ns at that code, or 3 ns where the last step did not lock, and measured over a 5 ns watch. Its post script, `gaitrip/measure/locked.py`, applies the lock test of the watch, whose drift limit is 0.1 rad per 9 ns of watch, and prints only `in_lock = 0` where it fails.

The lock bench (`templates/benches/lock.sp.j2`) runs the same calibration and tests the carrier in full (5 ns settle and a 9 ns watch, locked under 0.1 rad of drift). It then tests 0.4 % under and over the carrier in full, fits ψ = ψ0 + asin((f − f0)/f_L) to the locked phase of the three tests (`templates/benches/fit.j2`) and records the fit's edges. The fit does not predict this ring's edges (`misses:lock_fit` on the pending list), so each edge search starts from the window that tt gives, 3.97 % under and 2.85 % over the carrier once corrected for the step, which the 0.5 ps step reads at 4.03 % and 2.77 %. The calibration's short test, in steps of 0.1 % of the carrier that double after every fourth step outward and after every step inward, brackets the edge. Where its first step slips, the window is narrower than tt's, and the search moves to the fit's edge, which lies closer on a narrow window. Full tests then bisect the edge from the locked side to 0.05 % of the carrier, at most eight for each edge. Each full test starts from 2 ns at the carrier, because near an edge a test that follows a slip or a locked neighbour reads differently. Where no full test comes out unlocked, the short test's unlocked step is tested in full, and the sweep goes on where it locks. The input frequency is moved with its phase held, on a 100 kHz grid. The post script, `gaitrip/measure/lock.py`, judges every full test again with the slice test of the locked bench. A test counts as locked only where both tests pass, and the edge printed is the last locked test with an unlocked one within 0.05 %. Where no band is found or the carrier does not lock, it prints `range_pct = 0` and no edge, and where the edge is not resolved it exits with an error.

The pm bench is the locked bench on an input whose phase is modulated by 0.05 rad at 100 MHz from the start, watched over one modulation period (10 ns) after the calibration and an 8 ns settle. Its post script, `gaitrip/measure/phase_modulation.py`, demodulates the input and each output against ideal carriers over slices of one input period and prints the ratio of their deviations at the modulation frequency as `transfer_db`, the one of I and Q further from 20 log10(3). It refuses a record whose input deviation is more than 10 % off the depth that the bench wrote.

The planted lock-gate cases run the lock bench on an Adler-type phase model of the tripler (`blocks/tripler/adler.py`), which reads the band pins like the tripler and injects sin(3θ) of the input. Its window has the 6 % of the lock range row with one edge moved by 0.15 % of the centre, inward for the faults `lock_gate_low` and `lock_gate_high` and outward for the two cases of `tests/test_lock_gate.py`, which must read at least 6 %. The model raises its free-running frequency by the second-order pull of its 60 GHz term, ω_L²/(4ω), so that its edges are the ones asked for.

The band bank (`gaitrip/primitives/band_bank.py`), the trap and the notch are schematics too. In the bank bit k holds 2^k cap_cmim units on one bottom plate, switched to VSS by sg13_lv_nmos units written with the kit device's own multiplier. The sizing figures are in `doc/sizing.rst`, which `make sizing` writes with the sizing study of `blocks/tripler/sizing/`.

The library under `gaitrip/` holds the primitives, the Magic writer, the kit runner, the inductor model, the extraction, the measurements, the layout checks and the characterisation of its own cells (switch and band bank). It never imports a block, and `tests/test_imports.py` fails where it does. Each block has its own folder under `blocks/`. The tripler's folder holds its design values, its netlist writer, its benches, its sizing study with the report template, and the characterisations that only it uses (limiter, mixer LO port).

The spirals' ports are LA and LB (TopMetal2 lead stubs) and VSS (the substrate ring, Metal1). Their model, extraction and figures are described in `doc/spiral.rst`. The mirror's and the filter's benches and measured figures are in `doc/mirror_array.rst` and `doc/ppf_array.rst`.

## 2 Use

Two commands do all of the set-up on a machine that has the tools of Section 3:

    make          # builds every layout, netlist and bench deck from source, then runs signoff on each configuration
    make test     # runs the project's own tests

`make sizing` runs the sizing code of the tripler on the kit's models and rewrites `doc/sizing.rst` (several minutes; `JOBS=N` sets the parallel ngspice runs). `make crossings` runs the tripler's freerun, locked, lock and pm benches, without mismatch, at every operating condition through `signoff/tripler_crossings.toml`, and `make sizing` then puts their figures into its report, with the ratio of each lock range to the formula's. Neither runs in CI. `make check-guard` runs the project's guard-ring check on the built pair, `make check-coil` checks that every coil of the spirals is one path from LA to LB (the kit's LVS deck does not see an underpass without its vias), and `make check-spiral` runs the spiral bench on the project's extraction of the spiral at every corner (it stands in for a row that signoff cannot run, see Section 4). `make doc` writes the spiral's table of figures, `doc/spiral_table.rst`, from the model. Everything that is built goes under `build/`, with one run folder for each cell in `build/work/`. Nothing of the kit is copied into the repository. The npn13G2, sg13_lv_nmos, rppd and cap_cmim devices are written from the kit's KLayout PCells into `build/` and read into Magic with `gds readonly true`. The spiral's coil is drawn by the project's KLayout Python, because it needs the IND pin and text layers, and is read into Magic the same way. The kit has no inductor model, so `make models` renders the project's `inductor2` subcircuit into `build/models/`.

## 3 Tools

The project needs the tools below on PATH, and `PDK_ROOT` must hold `ihp-sg13g2`.

| Tool | Use |
|---|---|
| signoff | the project's sign-off (drc, lvs, pex, spec, faults) |
| ngspice | benches |
| magic | layout assembly, GDS writing, the project's extraction of cells with spirals |
| klayout | the kit's PCells, the spiral's coil, the guard-ring check |
| make, patch | build and fault copies (`.ci/run` installs them from Debian where they are missing) |
| openvaf | the Verilog-A model of the lock-gate cases (not used yet) |
| python3 | the library, with the pinned packages of `requirements.txt` |

Every package in `requirements.txt` is served by PyPI under that name, so no substitute is needed. `.ci/run` installs them and fails with a clear message where a tool is missing.

## 4 Sign-off

`signoff run signoff/primitives.toml` judges the primitives against the locked specification `signoff/primitives.limits.toml`, and `signoff run signoff/tripler.toml` judges the tripler against `signoff/tripler.limits.toml`, on its schematic until it is drawn. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, each row with its reason. A reason that begins with `tool:` marks a place where signoff itself cannot serve the design, and the check of the project's own that stands in for it is named there.

The locked files under `signoff/` are copies and are never edited. The pending list may only narrow the locked list, or add `tool:` rows. A cell that is not drawn yet stands on it as a row `NAME:*:CELL` under its configuration, because signoff finds nothing to judge in a cell without a layout.

## 5 CI

`.ci/run` installs what it uses on a fresh clone, runs `make` and `make test`, and prints `signoff/pending`. CI must end within 60 minutes on two cores. Most of it is the tripler's sign-off on the schematic, whose runs are listed in the table below with the counts of Section 8 of "gaitrip: 30 GHz Quadrature Injection-Locked Tripler on SG13G2". The simulated ns are those that the benches recorded in the sign-off of `.ci/run` on a clean clone of commit 2922942.

| Run | Runs | ns each | ns | Plan |
|---|---|---|---|---|
| locked, tt, slow, fast | 3 | 23, 24, 25 | 72 | 60 |
| locked, 40 mismatch samples at tt | 40 | 22 to 24 | 919 | 800 |
| freerun at the nominal code | 3 | 4 | 12 | 12 |
| lock, tt, slow, fast | 3 | 149, 201, 189 | 539 | 510 |
| pm, tt, slow, fast | 3 | 34, 35, 36 | 105 | 105 |
| tail_halved and ppf_resistor on the locked bench | 6 | 22 to 43 | 181 | 120 |
| injection_shrunk on the lock bench | 3 | 251, 26, 224 | 501 | 510 |
| lock_gate_low and lock_gate_high on the Adler model | 6 | 209, 222 | behavioural | |
| Total of the transistor runs | | | 2 329 | 2 117 |

The locked runs take 23 ns where Section 8 counts 20, because the calibration needs five steps of 3 ns at tt: the nominal code, one code past each end of the run and each end. A calibration step shorter than 3 ns was not tried. The lock runs at slow and fast take longer than at tt because their edges lie further from tt's window, where the search starts. The halved tail slows the calibration at slow and fast. The wall time of each run from its deck to its post gave 1.43 s (locked), 1.59 s (lock) and 1.51 s (pm) of one core per simulated ns with two runs at once on two cores, and 1.52, 1.64 and 1.72 s with eight at once on eight, at the 0.5 ps step.

The transient's longest step was studied with `make step-study` (`blocks/tripler/step_study.py`), which runs the locked and lock benches at 0.25, 0.5 and 1 ps at tt and fast and compares each with the 0.25 ps run: for locked, in_lock and band equal, I/Q error within 0.1°, each rejection within 0.5 dB, swing within 5 mV, core current within 0.02 mA and peak Vce within 5 mV; for lock, each edge within 0.05 % of the carrier after the correction f = tan(π f_read h)/(π h). The largest differences from the 0.25 ps run are given in the table below. The runs were made on the working tree of this work before its last change to the locked bench, which then settled 5 ns rather than 3 ns where the last calibration step did not lock.

| Step | locked at tt | locked at fast | lock at tt | lock at fast |
|---|---|---|---|---|
| 0.5 ps | swing −2.1 mV, all within | swing −4.0 mV, reject_20g +0.47 dB, all within | edges within 0.003 GHz | edges within 0.015 GHz |
| 1 ps | swing −13.1 mV, peak Vce −6.6 mV | I/Q +0.23°, swing −21.4 mV, core −0.052 mA | edges within 0.002 GHz | edges within 0.013 GHz |

At 1 ps the lock bench held its edges at tt and fast, but `signoff sim signoff/tripler.toml lock --schematic` at slow with the step at 1 ps found no band in its calibration, where the 0.5 ps run locks at code 4. Both benches therefore keep 0.5 ps. The lock bench's post corrects each edge for the trapezoidal rule at that step (0.075 % at 30 GHz) and prints the edges as read beside them. The freerun bench does not correct its frequency.

The CI times measured on clean clones of commit 2922942 are given in the table below, beside those of commit f63cc7d, before this work.

| Cores | `.ci/run` | Tripler spec | Tripler faults | `.ci/run` at f63cc7d | Tripler spec and faults at f63cc7d |
|---|---|---|---|---|---|
| 8 | 1 283 s | 353 s | 702 s | 1 224 to 1 436 s | |
| 2 (`taskset -c 0,1`) | 2 564 s | 1 356 s | 882 s | 3 397 s | 3 162 s |

On two cores the tripler's spec and faults take 37.3 minutes, over the 28 minutes that this work aimed at (`misses:ci_budget`). An earlier run of commit 1033535 with the same benches took 1 242 s and 712 s there. The faults take about 700 s on any number of cores, because signoff runs a fault's three corners two at a time, so the two long lock runs of `injection_shrunk` (251 and 224 ns) follow one another.
