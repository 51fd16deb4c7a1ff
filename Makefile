PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/dogla.toml
CORNER ?= tt

.PHONY: build typ test unit signoff sim clean crossings crossing_benches crossing_loop seeds soak probe

build: build/rtl/cal_sar.vvp build/stimuli/pwm_m08.inc build/layout/int1_core.gds build/int1_core/int1_core.spice

build/rtl/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/stimuli/pwm_m08.inc: dogla/stimuli.py dogla/pwm.py dogla/soak.py dogla/decide.py
	$(PYTHON) -m dogla.stimuli build/stimuli

typ: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# One bench at one corner while designing: make sim BENCH=cal CORNER=ss_cold
sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run signoff/dogla.toml
	$(SIGNOFF) run signoff/int1_core.toml
	$(PYTHON) -m dogla.runtimes build/signoff/dogla

test: unit signoff

clean:
	rm -rf build

# DRAWN FIRST-INTEGRATOR CORE
KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

build/layout/int1_core.gds: layout/int1_core.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -rd out=$@ -r layout/int1_core.py

# signoff's analog kind wants every subcircuit of the cell in one schematic file
build/int1_core/int1_core.spice: circuits/ota_int.spice circuits/cap_trim.spice circuits/int1_core.spice
	mkdir -p build/int1_core
	cat $^ > $@

doc/int1_core.png: build/layout/int1_core.gds layout/int1_core_png.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -rd gds=$< -rd png=$@ -r layout/int1_core_png.py

# CROSSINGS
# The shortest bench of each block at the supply, temperature and passive crossings, outside CI.
CROSSING_BENCHES = ota1_ac ota2_ac ota3_ac bias trim cmp calcmp driver replica cal
CROSSING_CORNERS = ss_cold_hivdd,ff_hot_lowvdd,ss_cold_fastpassives,ff_hot_slowpassives

# The whole loop runs at the two supply crossings only, each on a core of its own for 50 to 100 minutes.
CROSSING_LOOP_CORNERS = ss_cold_hivdd,ff_hot_lowvdd
CROSSING_CORES ?= 2

crossings: crossing_benches crossing_loop

# A missed row of the short benches is recorded by hand, and must not keep the loop runs from starting.
crossing_benches: build
	-$(SIGNOFF) sim crossings/dogla.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/benches -j $(CROSSING_CORES)

crossing_loop: build
	$(SIGNOFF) sim crossings/dogla.toml loop --corner $(CROSSING_LOOP_CORNERS) --samples 0 --out build/crossings/loop -j $(CROSSING_CORES)

# SEEDS
# Eight more mismatch samples of the offset bench at ss_cold, outside CI. CI draws seeds 1 to 8,
# and --seed 2 draws seeds 20001 to 20008. CI_RUNS holds the samples of the last make test.
CI_RUNS ?= build/signoff/dogla
SEEDS_CORES ?= 3

# signoff fails the run when a sample stops. The collection still lists every sample and fails on its own.
seeds: build
	-$(SIGNOFF) sim $(CONFIG) offset --corner ss_cold --samples 8 --seed 2 --out build/seeds -j $(SEEDS_CORES)
	$(PYTHON) -m dogla.seeds $(CI_RUNS) build/seeds

# SOAK
# Five seeds of the power and decide benches at every corner, outside CI; CI runs seed 1.
SOAK_SEEDS = 2 3 4 5
SOAK_BENCHES = power decide $(foreach s,$(SOAK_SEEDS),power_s$(s) decide_s$(s))

soak: build
	mkdir -p build/soak
	for s in $(SOAK_SEEDS); do \
	  sed "s/power_s1\.inc/power_s$$s.inc/" benches/power.sp > build/soak/power_s$$s.sp; \
	  sed "s/decide_s1\.inc/decide_s$$s.inc/" benches/decide.sp > build/soak/decide_s$$s.sp; \
	done
	$(SIGNOFF) sim soak/dogla.toml $(SOAK_BENCHES) --corner tt,ss_cold,ff_hot --out build/soak/runs -j 8

# NEWTON PROBE
# Reruns one run folder of signoff with a probe that prints node voltages at every Newton
# iteration from FROM on, outside CI, for example
# make probe RUN=build/signoff/dogla/spec/power/tt FROM=113.97e-6 NODES=out,xdut.gp,xdut.gn
probe:
	$(PYTHON) -m dogla.newton_probe $(RUN) build/probe/$(notdir $(RUN)) --from $(FROM) --nodes $(NODES)
