# Odepix: benches, tests and sign-off

CONFIG  := signoff/odepix.toml
CORNER  ?= tt
BENCHES := chain pdh gain calibrate enc trim csa_stb pd_stb shaper_stb overload afterpulse supply reset_kick disc_delay powerup pd_tran
PYTHON  ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all setup main check rtl layout layout-plot nodesets codes signoff signoff-csa corners corner-runs $(BENCHES) clean

all: rtl

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Main job: the whole channel at the typical corner
main: setup
	$(MAKE) chain CORNER=tt

# The project's own tests
check: setup
	$(PYTHON) -m pytest -q tests

# RTL for the chain's d_cosim
rtl: build/rtl/odepix_seq_cosim.vvp

build/rtl/odepix_seq_cosim.vvp: rtl/odepix_seq.sv benches/odepix_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s odepix_seq_cosim $^

# Operating-point tables of the channel and csa_stb rigs at every process and temperature,
# found by continuation; rerun and commit after any change to a circuit
nodesets:
	$(PYTHON) benches/operating_point.py channel
	$(PYTHON) benches/operating_point.py sequenced
	$(PYTHON) benches/operating_point.py csa

# Trim at test, made once at 27 C: the calibrate bench at each process, both polarities, then
# the codes table that every other bench reads; rerun and commit after any change to a circuit
CODE_CORNERS := tt ss_hot ff_hot
codes: rtl layout
	rm -rf build/codes
	for corner in $(CODE_CORNERS); do \
	  signoff sim $(CONFIG) calibrate --corner $$corner --at temp=27 --at pol=1,-1 -j 2 --out build/codes/$$corner || exit 1; \
	done
	$(PYTHON) benches/channel_codes.py build/codes/* > build/codes/channel_codes.inc
	mv build/codes/channel_codes.inc benches/channel_codes.inc

# Charge amplifier core, drawn with the kit's PCells
layout: build/gds/odepix_csa.gds

build/gds/odepix_csa.gds: layout/odepix_csa.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -r $<

# Picture of the core for the documents, committed as doc/plots/odepix_csa_layout.png
layout-plot: layout
	$(KLAYOUT) -r layout/render.py

# One bench at one corner, for example: make chain CORNER=ss_hot
$(BENCHES): rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: rtl layout
	signoff run $(CONFIG)

signoff-csa: layout
	signoff run signoff/odepix_csa.toml

# CORNER CROSSINGS
# Every block bench once at each crossing of benches/crossings.toml, csa_stb on the
# extracted core from benches/crossings_csa.toml and the level shifter at the signed-off
# corners, two runs at a time, then the table doc/corners.md. Both configurations are kept out of signoff/ because CI runs
# signoff run on every configuration there, and signoff run fails one that has no row.
CROSSINGS     := ss_cold_bcs ff_hot_3v0 ff_cold_wcs ss_hot_bcs ss_cold_3v6
BLOCK_BENCHES := ls_delay disc_delay pd_stb csa_stb shaper_stb
AT_pd_stb     := --at pol=1,-1 --at phase=1,2
AT_csa_stb    := --at cdet_pf=0.5,1.5,3.0
AT_shaper_stb := --at stage=1,2,3
CORNER_RUNS   := $(foreach bench,$(BLOCK_BENCHES),$(foreach corner,$(CROSSINGS),build/corners/$(bench)/$(corner).txt))

EXTRACTED_RUNS := $(foreach corner,$(CROSSINGS),build/corners/csa_stb_extracted/$(corner).txt)
SIGNED_OFF_LS  := $(foreach corner,tt ss_hot ss_cold ff_hot ff_cold,build/corners/ls_delay_signed_off/$(corner).txt)

corners: layout
	rm -rf build/corners
	mkdir -p build/corners
	date -u +%Y-%m-%d > build/corners/date
	$(MAKE) -j2 corner-runs
	$(PYTHON) benches/corners_report.py build/corners > doc/corners.md

corner-runs: $(CORNER_RUNS) $(EXTRACTED_RUNS) $(SIGNED_OFF_LS)

# A failed run is recorded with its exit status and does not stop the others.
$(CORNER_RUNS):
	mkdir -p $(@D)
	bench=$(word 3,$(subst /, ,$@)); corner=$(basename $(@F)); \
	signoff sim benches/crossings.toml $$bench --corner $$corner -j 1 $(AT_$(word 3,$(subst /, ,$@))) \
	  --out build/corners/$$bench/$$corner > $@.part 2>&1; echo "exit = $$?" >> $@.part
	mv $@.part $@

$(EXTRACTED_RUNS):
	mkdir -p $(@D)
	corner=$(basename $(@F)); \
	signoff sim benches/crossings_csa.toml csa_stb --corner $$corner -j 1 $(AT_csa_stb) \
	  --out build/corners/csa_stb_extracted/$$corner > $@.part 2>&1; echo "exit = $$?" >> $@.part
	mv $@.part $@

# The level-shifter bench has no row, so the sign-off never runs it at its own corners.
$(SIGNED_OFF_LS):
	mkdir -p $(@D)
	corner=$(basename $(@F)); \
	signoff sim $(CONFIG) ls_delay --corner $$corner -j 1 \
	  --out build/corners/ls_delay_signed_off/$$corner > $@.part 2>&1; echo "exit = $$?" >> $@.part
	mv $@.part $@

clean:
	rm -rf build spec
