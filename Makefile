PYTHON ?= python3
CONFIG := signoff/tia.toml
BENCH ?= convert
CORNER ?= tt

.PHONY: all rtl gmid test signoff sim lock clean

all: rtl

# SEQUENCER
rtl: build/rtl/seq.vvp

build/rtl/seq.vvp: rtl/seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# GM/ID TABLES
gmid:
	$(PYTHON) tools/gmid.py

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
