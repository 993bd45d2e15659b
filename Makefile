# -----------------------------------------------------------------------------
# Makefile                 Build layouts, netlists and benches, sign off
# -----------------------------------------------------------------------------

PYTHON  ?= python3
BUILD   := build
CONFIGS := signoff/primitives.toml signoff/tripler.toml
CELLS   := hbt_pair guard_ring spiral spiral2 mirror_array ppf_array
BLOCKS  := tripler
JOBS    ?= 4
MODEL   := $(BUILD)/models/inductor2.spice

# Own checks, run after signoff on what it judged, or alone after a build
COIL_CHECK   = $(PYTHON) -m gaitrip.checks.coil $(BUILD)/gds/spiral.gds:spiral $(BUILD)/gds/spiral2.gds:spiral2
SPIRAL_CHECK = $(PYTHON) -m gaitrip.checks.spiral --bench $(BUILD)/benches/spiral.sp --include $(MODEL) \
               --include $(BUILD)/extracted/spiral.spice --limits signoff/primitives.limits.toml \
               --folder $(BUILD)/work/check_spiral

.PHONY: all layout netlists models benches signoff sizing crossings step-study test check-guard check-coil check-spiral doc clean \
        $(CELLS) $(BLOCKS)

all: signoff

# -----------------------------------------------------------------------------
# Layouts and schematics (one run folder per cell under build/work)
# -----------------------------------------------------------------------------

layout netlists: models $(CELLS) $(BLOCKS)

models:
	$(PYTHON) -m gaitrip.inductor --subcircuit $(MODEL)

hbt_pair:
	$(PYTHON) -m gaitrip.primitives.hbt_pair --folder $(BUILD)/work/hbt_pair \
	    --gds $(BUILD)/gds/hbt_pair.gds --schematic $(BUILD)/netlists/hbt_pair.spice

guard_ring:
	$(PYTHON) -m gaitrip.primitives.guard_ring --folder $(BUILD)/work/guard_ring \
	    --gds $(BUILD)/gds/guard_ring.gds --schematic $(BUILD)/netlists/guard_ring.spice

mirror_array:
	$(PYTHON) -m gaitrip.primitives.mirror_array --folder $(BUILD)/work/mirror_array \
	    --gds $(BUILD)/gds/mirror_array.gds --schematic $(BUILD)/netlists/mirror_array.spice

ppf_array:
	$(PYTHON) -m gaitrip.primitives.ppf_array --folder $(BUILD)/work/ppf_array \
	    --gds $(BUILD)/gds/ppf_array.gds --schematic $(BUILD)/netlists/ppf_array.spice

# The kit has no inductor model and Magic extracts no inductor, so the spiral
# carries the project's model and the project's extraction.
spiral:
	$(PYTHON) -m gaitrip.primitives.spiral --folder $(BUILD)/work/spiral \
	    --gds $(BUILD)/gds/spiral.gds --schematic $(BUILD)/netlists/spiral.spice
	$(PYTHON) -m gaitrip.extraction $(BUILD)/gds/spiral.gds --cell spiral --ports "LA LB VSS" \
	    --out $(BUILD)/extracted/spiral.spice --folder $(BUILD)/work/spiral/extraction

# Two turns with a TopMetal1 underpass, signed off for the drawing alone
spiral2:
	$(PYTHON) -m gaitrip.primitives.spiral --folder $(BUILD)/work/spiral2 --name spiral2 \
	    --turns 2 --width 5 --spacing 2 --inner 56 \
	    --gds $(BUILD)/gds/spiral2.gds --schematic $(BUILD)/netlists/spiral2.spice
	$(PYTHON) -m gaitrip.extraction $(BUILD)/gds/spiral2.gds --cell spiral2 --ports "LA LB VSS" \
	    --out $(BUILD)/extracted/spiral2.spice --folder $(BUILD)/work/spiral2/extraction

# Schematic only until the tripler is drawn
tripler:
	$(PYTHON) -m blocks.tripler.netlist --schematic $(BUILD)/netlists/tripler.spice

benches:
	$(PYTHON) -m gaitrip.benches --folder $(BUILD)/benches
	$(PYTHON) -m blocks.tripler.benches --folder $(BUILD)/benches

# -----------------------------------------------------------------------------
# Sign-off and own checks
# -----------------------------------------------------------------------------

signoff: layout benches
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done
	$(COIL_CHECK)
	$(SPIRAL_CHECK)

check-guard: hbt_pair
	$(PYTHON) -m gaitrip.checks.guard_ring $(BUILD)/gds/hbt_pair.gds --cell hbt_pair

# The kit's LVS deck passes a coil whose underpass lost its vias
check-coil: spiral spiral2
	$(COIL_CHECK)

# Stands in for spiral_q while signoff's pex refuses the spiral's extraction
check-spiral: models spiral benches
	$(SPIRAL_CHECK)

doc:
	$(PYTHON) -m gaitrip.inductor --table doc/spiral_table.rst

# Outside CI: the tripler's benches at the four crossings, then the sizing
# report, which takes the locked, lock and pm figures of the crossings
CROSSED     := $(BUILD)/signoff/tripler-crossings.sim.locked/spec/values.csv
LOCK_VALUES := $(BUILD)/signoff/tripler-crossings.sim.lock/spec/values.csv
PM_VALUES   := $(BUILD)/signoff/tripler-crossings.sim.pm/spec/values.csv

crossings: models tripler benches
	signoff sim signoff/tripler_crossings.toml freerun
	signoff sim signoff/tripler_crossings.toml locked --samples 0
	signoff sim signoff/tripler_crossings.toml lock --samples 0
	signoff sim signoff/tripler_crossings.toml pm --samples 0

sizing: models
	$(PYTHON) -m blocks.tripler.sizing --folder $(BUILD)/work/sizing --report doc/sizing.rst --jobs $(JOBS) \
	    $(if $(wildcard $(CROSSED)),--crossings $(CROSSED)) \
	    $(if $(wildcard $(LOCK_VALUES)),--lock $(LOCK_VALUES)) \
	    $(if $(wildcard $(PM_VALUES)),--pm $(PM_VALUES))

# Outside CI: the locked and lock benches at three longest steps of the
# transient, tt and fast, each table ending on the longest step within
# tolerance of the 0.25 ps run. Slow is left out: its runs end on a
# convergence note that the study's log check refuses, and signoff sim found
# no band there at 1 ps (README Section 5). Three runs at once; pin them with
# taskset.
STEP_STUDY := $(PYTHON) -m blocks.tripler.step_study --steps 0.25 0.5 1 --corners tt fast \
              --folder $(BUILD)/study/step --jobs 3

step-study: models tripler
	$(STEP_STUDY) locked --table $(BUILD)/study/step/locked.md
	$(STEP_STUDY) lock --table $(BUILD)/study/step/lock.md

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
