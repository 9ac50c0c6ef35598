CORNER ?= tt
TEMP ?= 27
VDD ?= 1.2
CONFIG := signoff/kitwienfll.toml
LONG_CONFIG := benches/long.toml
comma := ,
IVERILOG ?= iverilog
YOSYS ?= yosys

.PHONY: all cosim nanwatch counter lock supply-loop start-ramp crossed crossings crossings-lock noise integrator-margin test check clean

all: cosim counter

cosim: build/counter_cosim.vvp

build/counter_cosim.vvp: rtl/counter.sv rtl/counter_cosim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -s counter_cosim -o $@ $^

# preloaded into a hand run of ngspice to find where newton diverges before a nan stop
nanwatch: build/nanwatch.so

build/nanwatch.so: scripts/nanwatch.c
	mkdir -p build
	$(CC) -O2 -shared -fPIC -o $@ $< -ldl -lm

# synthesis only; the routed counter is not built yet
counter: build/counter/synth.json

build/counter/synth.json: rtl/counter.sv
	mkdir -p build/counter
	$(YOSYS) -q -l build/counter/synth.log -p "read_slang $< --top counter; synth -top counter; stat; write_json $@"

# the specification's 300 us from enable; CI runs only until one window after lock
lock: cosim
	CONFIG=$(LONG_CONFIG) LOCK_RUN=full scripts/run_corner.sh lock $(CORNER) $(TEMP) $(VDD)

# the supply bench with the closed loop at both supply ends, past a CI run's limit
supply-loop:
	CONFIG=$(LONG_CONFIG) SUPPLY_LOOP=1 scripts/run_corner.sh supply $(CORNER) $(TEMP) $(VDD)

# the start row's 1 ms supply ramp, past a CI run's budget
start-ramp:
	CONFIG=$(LONG_CONFIG) scripts/run_corner.sh start_ramp $(CORNER) $(TEMP) $(VDD)

# each block's shortest bench at ss 125 C and ff -40 C, both supply ends; the table goes into README.md
CROSSED_BENCHES := bias_dc cb_dc boost ring_range integrator
crossed:
	mkdir -p build
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner ss_hot_low,ss_hot_high,ff_cold_low,ff_cold_high,ff_hot_low \
		--samples 0 --out build/crossed | tee build/crossed.log
	python3 scripts/crossed_table.py build/crossed.log

# the ring's reach at every crossing of supply and temperature with tt, ss and ff devices
CROSSINGS := $(foreach p,tt ss ff,$(foreach t,cold hot,$(p)_$(t)_low $(p)_$(t)_high))
JOBS ?= 4
crossings:
	rm -rf build/crossings && mkdir -p build/crossings
	printf '%s\n' $(CROSSINGS) | xargs -P $(JOBS) -I{} sh -c 'signoff sim benches/crossings.toml ring_reach \
		--corner {} --samples 0 --out build/crossings/{} > build/crossings/{}.log 2>&1'; \
	ran=$$?; cat $(foreach c,$(CROSSINGS),build/crossings/$(c).log) > build/crossings.log; \
	python3 scripts/reach_table.py build/crossings.log && test $$ran -eq 0

# the whole sensor from enable at one crossing, CROSSING=tt_cold_high for example
CROSSING ?= tt_cold_high
crossings-lock: cosim
	LOCK_RUN=crossing signoff sim benches/crossings.toml lock --corner $(CROSSING) --samples 0 \
		--out build/crossings-lock/$(CROSSING)

# stands in for the margin's [[goal]], whose bench signoff run leaves out (signoff/pending)
MARGIN_CORNERS := tt ss_cold ff_hot
integrator-margin:
	rm -rf build/integrator
	signoff sim $(CONFIG) integrator --corner $(subst $(eval) ,$(comma),$(MARGIN_CORNERS)) --samples 0 \
		--out build/integrator
	python3 scripts/margin.py pm_deg 55 $(foreach corner,$(MARGIN_CORNERS),build/integrator/spec/integrator/$(corner)/run.log)

noise:
	scripts/run_corner.sh noise tt $(TEMP) 1.2

test: cosim
	python3 -m pytest -q tests

check: all test integrator-margin
	signoff run $(CONFIG)

clean:
	rm -rf build
