# Odepix: benches, tests and sign-off

CONFIG  := signoff/odepix.toml
CORNER  ?= tt
BENCHES := chain pdh gain enc trim csa_stb pd_stb shaper_stb overload afterpulse supply reset_kick disc_delay powerup pd_tran
PYTHON  ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all setup main check rtl layout layout-plot nodesets signoff signoff-csa $(BENCHES) clean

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
	$(PYTHON) benches/operating_point.py csa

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

clean:
	rm -rf build spec
