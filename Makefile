PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/dogla.toml
CORNER ?= tt

.PHONY: build typ test unit signoff sim clean

build: build/rtl/cal_sar.vvp build/stimuli/pwm_m08.inc

build/rtl/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/stimuli/pwm_m08.inc: dogla/stimuli.py dogla/pwm.py
	$(PYTHON) -m dogla.stimuli build/stimuli

typ: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# One bench at one corner while designing: make sim BENCH=cal CORNER=ss_cold
sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
