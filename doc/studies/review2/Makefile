RUN ?= /tmp/review2
PDK_ROOT ?= /opt/pdk
NGSPICE = OMP_NUM_THREADS=1 ngspice -b

SKY130 = case1_pair_tt case1_pair_ss
SG13G2 = case4_headroom_sg13g2

.PHONY: all $(SKY130) $(SG13G2)

all: $(SKY130) $(SG13G2)

$(SKY130):
	mkdir -p $(RUN)/sky130
	cd $(RUN)/sky130 && $(NGSPICE) $(CURDIR)/$@.sp

# The kit's .spiceinit is read from the working directory, so the SG13G2
# deck runs in its own folder and the SKY130 decks never see it.
$(SG13G2):
	mkdir -p $(RUN)/sg13g2
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RUN)/sg13g2/
	cd $(RUN)/sg13g2 && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 $(NGSPICE) $(CURDIR)/$@.sp
