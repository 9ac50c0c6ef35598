CORNER ?= tt
TEMP ?= 27
VDD ?= 1.2
CONFIG := signoff/kitwienfll.toml
IVERILOG ?= iverilog

.PHONY: all cosim counter lock noise test check clean

all: cosim

cosim: build/counter_cosim.vvp

build/counter_cosim.vvp: rtl/counter.sv rtl/counter_cosim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -s counter_cosim -o $@ $^

lock: cosim
	scripts/run_corner.sh lock $(CORNER) $(TEMP) $(VDD)

noise:
	scripts/run_corner.sh noise tt $(TEMP) 1.2

test:
	python3 -m pytest -q tests

check: all test
	signoff run $(CONFIG)

clean:
	rm -rf build
