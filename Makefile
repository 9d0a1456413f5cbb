# PYTHON only makes the virtual environment; every target runs through the environment's own
# interpreter, because a system Python may be marked externally managed and refuse pip.
PYTHON ?= python3
VENV = build/venv
PY = $(VENV)/bin/python
KITS = sky130 sg13g2
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP = build/.setup

.PHONY: all test signoff draws characterise setup clean $(KITS)

all: $(KITS)

$(KITS): $(SETUP)
	$(PY) -m tiles.build --kit $@

test: $(SETUP)
	$(PY) -m pytest -q

# every configuration runs, and the target fails if any of them failed
signoff: all
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

# Random legal sizes of every primitive through DRC and LVS. The result is a score and gates
# nothing. Lone rings hold no device, so signoff's lvs fails them and this target always ends
# in SIGNOFF FAIL; read the drc line and the pairs' lvs lines.
DRAW_KIT ?= sky130
DRAW_COUNT ?= 40
DRAW_SEED ?= 1
DRAWS = build/draws/$(DRAW_KIT)_s$(DRAW_SEED)

draws: $(SETUP)
	$(PY) -m tiles.draws --kit $(DRAW_KIT) --count $(DRAW_COUNT) --seed $(DRAW_SEED) --out $(DRAWS)
	-signoff run $(DRAWS)/draws.toml --only drc,lvs

# Matching of the mirror and the resistor pair over 40 mismatch samples at tt, against the area
# law. Outside signoff's checks; it fails when a law is missed or a run fails.
SAMPLES ?= 40

characterise: $(SETUP)
	@status=0; for kit in $(KITS); do \
		$(PY) -m tiles.characterise --kit $$kit --samples $(SAMPLES) --out build/characterise/$$kit || status=1; \
	done; exit $$status

setup: $(SETUP)

# ngspice and make come with the machine's image; Debian's packages stand in where they are missing,
# and python3-venv where the interpreter has no ensurepip
$(SETUP): pyproject.toml
	@missing=""; for tool in ngspice make; do \
		command -v $$tool >/dev/null || missing="$$missing $$tool"; \
	done; \
	$(PYTHON) -c "import ensurepip, venv" 2>/dev/null || missing="$$missing python3-venv"; \
	if [ -n "$$missing" ]; then apt-get update -qq && apt-get install -y -qq $$missing; fi
	$(PYTHON) -m venv --clear $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

clean:
	rm -rf build
