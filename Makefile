PYTHON ?= python3
KITS = sky130
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test signoff clean $(KITS)

all: $(KITS)

$(KITS):
	$(PYTHON) -m tiles.build --kit $@

test:
	$(PYTHON) -m pytest -q

# every configuration runs, and the target fails if any of them failed
signoff: all
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
