# Each deck runs in a folder of its own under build/, which gets a .spiceinit that puts the
# kit's model folder on ngspice's source path, so the decks name no folder of this machine.
RUN ?= $(abspath $(CURDIR)/../../../build/studies/review2)
NGSPICE = OMP_NUM_THREADS=1 ngspice -b

SKY130 = case1_pair_tt case1_pair_ss
SG13G2 = case4_headroom_sg13g2

.PHONY: all kit $(SKY130) $(SG13G2)

all: $(SKY130) $(SG13G2)

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }

# A missing model file fails here, because ngspice alone would go on without it.
$(SKY130): kit
	@test -f $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice || { echo "no SKY130 models under $(PDK_ROOT)"; exit 1; }
	mkdir -p $(RUN)/$@
	echo 'setcs sourcepath = ( $$sourcepath $$PDK_ROOT/sky130A/libs.tech/combined )' > $(RUN)/$@/.spiceinit
	cd $(RUN)/$@ && PDK_ROOT=$(PDK_ROOT) $(NGSPICE) $(CURDIR)/$@.sp

# The kit's own .spiceinit loads the PSP models and puts its model folder on the source path.
$(SG13G2): kit
	@test -f $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit || { echo "no SG13G2 ngspice set-up under $(PDK_ROOT)"; exit 1; }
	mkdir -p $(RUN)/$@
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RUN)/$@/
	cd $(RUN)/$@ && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 $(NGSPICE) $(CURDIR)/$@.sp
