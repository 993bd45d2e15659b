# -----------------------------------------------------------------------------
# Makefile                 Build layouts, netlists and benches, sign off
# -----------------------------------------------------------------------------

PYTHON  ?= python3
BUILD   := build
CONFIGS := signoff/primitives.toml
CELLS   := hbt_pair guard_ring

.PHONY: all layout netlists benches signoff test check-guard clean $(CELLS)

all: signoff

# -----------------------------------------------------------------------------
# Layouts and schematics (one run folder per cell under build/work)
# -----------------------------------------------------------------------------

layout netlists: $(CELLS)

hbt_pair:
	$(PYTHON) -m gaitrip.primitives.hbt_pair --folder $(BUILD)/work/hbt_pair \
	    --gds $(BUILD)/gds/hbt_pair.gds --schematic $(BUILD)/netlists/hbt_pair.spice

guard_ring:
	$(PYTHON) -m gaitrip.primitives.guard_ring --folder $(BUILD)/work/guard_ring \
	    --gds $(BUILD)/gds/guard_ring.gds --schematic $(BUILD)/netlists/guard_ring.spice

benches:
	$(PYTHON) -m gaitrip.benches --folder $(BUILD)/benches

# -----------------------------------------------------------------------------
# Sign-off and own checks
# -----------------------------------------------------------------------------

signoff: layout benches
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

check-guard: hbt_pair
	$(PYTHON) -m gaitrip.checks.guard_ring $(BUILD)/gds/hbt_pair.gds --cell hbt_pair

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
