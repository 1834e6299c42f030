PYTHON ?= python3
CONFIG := signoff/tia.toml
BENCH ?= convert
CORNER ?= tt
CROSSINGS_OUT ?= build/crossings

.PHONY: all rtl gmid test signoff sim crossings trim-yield nodesets lock clean layout macro plots switch-plot source-capacitance psrr-curve

all: rtl layout macro

# SEQUENCER
rtl: build/rtl/seq.vvp build/rtl/seq4.vvp

build/rtl/seq.vvp: rtl/seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# seq4 behind scalar ports, for d_cosim in the tia4 decks
build/rtl/seq4.vvp: rtl/seq4.sv benches/lib/seq4_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s seq4_cosim -o $@ $^

# LEAF LAYOUTS
LEAVES := opamp bias trimdac fbank lshift downshift vddgood

layout: $(LEAVES:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py spice/%.spice
	$(PYTHON) layout/$*.py

# downshift is drawn by the row builder in lshift.py
build/gds/downshift.gds: layout/lshift.py
build/gds/fbank.gds: spice/fbank_branches.spice
# vddgood's rows are drawn by the row builder in bias.py
build/gds/vddgood.gds: layout/bias.py

# CHANNEL MACRO
# The drawn leaves placed and wired as one cell, and its LEF abstract
macro: build/gds/tia.gds build/lef/tia.lef

build/gds/tia.gds: layout/tia.py layout/kit.py spice/tia.spice $(LEAVES:%=build/gds/%.gds)
	$(PYTHON) layout/tia.py

build/lef/tia.lef: build/gds/tia.gds layout/lef.py
	$(PYTHON) layout/lef.py

# DATASHEET PLOTS
# The curves read the last signoff run of the channel.
plots: $(LEAVES:%=doc/%_layout.png) doc/tia_layout.png
	$(PYTHON) doc/plots.py --run build/signoff/tia --out doc

# The switch of the four-channel macro, from its last signoff run.
switch-plot:
	$(PYTHON) doc/plots.py --run build/signoff/tia4 --limits signoff/tia4.toml --only switch --out doc

doc/%_layout.png: build/gds/%.gds layout/plot.py
	$(PYTHON) layout/plot.py --gds $< --out $@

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

# CORNER CROSSINGS
# Run by hand before the corners count as closed. CI runs only signoff/*.toml.
crossings: all
	$(PYTHON) tools/crossings.py --out $(CROSSINGS_OUT)

# NODESETS
# Operating points of the extracted channel written as benches/lib/nodesets.inc, which is
# committed. Rerun after a leaf changes.
nodesets: all
	$(PYTHON) tools/nodesets.py

# TRIM YIELD
# The model over 1000 samples, beside the trim bench's own samples, from the last signoff run.
trim-yield:
	$(PYTHON) tools/trim_yield.py --run build/signoff/tia

# SOURCE CAPACITANCE
# Largest capacitance at IN that keeps 45 degrees of loop margin in each range, written to
# doc/source_capacitance.rst. Run by hand after the op-amp or the bank changes.
source-capacitance: all
	$(PYTHON) tools/source_capacitance.py --out build/source_capacitance

# SUPPLY REJECTION CURVE
# The psrr bench at the three corners, drawn as doc/psrr.png and tabled in doc/psrr.rst.
psrr-curve: all
	signoff sim $(CONFIG) psrr -j 2 --out build/psrr
	$(PYTHON) doc/plots.py --run build/psrr --only psrr --out doc
	$(PYTHON) tools/psrr_curve.py --run build/psrr

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
