# The summing pair's coupling from each drain onto one gate, on its schematic and on its
# extracted layout. Run from the repository root after make sky130:
#   make -C doc/studies/neutraliser
# Each view runs in a folder of its own under build/, with the cell's netlist copied in as
# cell.spice and renamed pair, so the deck names no folder of this machine.
ROOT = $(abspath $(CURDIR)/../../..)
RUN ?= $(ROOT)/build/studies/neutraliser
CELL = diffpair_n_w3p5_l0p5_f6_r1_n3
SPICE ?= $(ROOT)/build/sky130/spice
NGSPICE = OMP_NUM_THREADS=1 ngspice -b

.PHONY: all kit schematic extracted

all: schematic extracted

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -f $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice || { echo "no SKY130 models under $(PDK_ROOT)"; exit 1; }

schematic: kit
	@test -f $(SPICE)/$(CELL).spice || { echo "no $(SPICE)/$(CELL).spice: run make sky130 first"; exit 1; }
	mkdir -p $(RUN)/$@
	sed 's/\b$(CELL)\b/pair/' $(SPICE)/$(CELL).spice > $(RUN)/$@/cell.spice
	echo 'setcs sourcepath = ( $$sourcepath $$PDK_ROOT/sky130A/libs.tech/combined )' > $(RUN)/$@/.spiceinit
	cd $(RUN)/$@ && PDK_ROOT=$(PDK_ROOT) $(NGSPICE) $(CURDIR)/coupling.sp

# signoff extract writes the flat netlist that signoff's own benches simulate
extracted: kit
	cd $(ROOT) && signoff extract signoff/primitives_sky130.toml $(CELL)
	mkdir -p $(RUN)/$@
	sed 's/\b$(CELL)\b/pair/' $(ROOT)/build/extracted/$(CELL).spice > $(RUN)/$@/cell.spice
	echo 'setcs sourcepath = ( $$sourcepath $$PDK_ROOT/sky130A/libs.tech/combined )' > $(RUN)/$@/.spiceinit
	cd $(RUN)/$@ && PDK_ROOT=$(PDK_ROOT) $(NGSPICE) $(CURDIR)/coupling.sp
