PYTHON ?= python3
YOSYS ?= yosys
SIGNOFF ?= signoff
# The kit's PCells run in the Python that has the klayout module.
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

.PHONY: main test rtl layout extracted layout_plots setup signoff crossings limiter_noise limiter_folding supply_noise regulator_noise envelope psrr_settled dip_sweep slow_ramp flow datasheet clean

# The whole oscillator at tt: power-up, edges and envelope growth.
main: setup rtl layout extracted
	$(SIGNOFF) sim signoff/xo.toml startup --corner tt --out build/signoff/main

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup rtl layout extracted
	$(SIGNOFF) run signoff/xo.toml

# Shortest benches at the crossings of the ranges, outside CI; figures go to doc/records.rst.
crossings: setup rtl layout extracted
	$(SIGNOFF) sim crossings/crossings.toml negres clock ldo_trim ldo_loop startup -j 4 --out build/crossings

# The limiter's share of L(100 kHz) by tone injection, outside CI; figures go to doc/records.rst.
# Each corner runs two ngspice jobs of its own, so corners run one at a time.
limiter_noise: setup rtl layout
	$(SIGNOFF) sim noise/limiter.toml limiter_noise -j 1 --out build/limiter_noise

# The limiter's noise folded from the carrier's harmonics, by tones at k x 40 MHz in series
# with its input capacitor, outside CI; figures go to doc/records.rst. Each corner runs two
# ngspice jobs of its own, so corners run one at a time.
limiter_folding: setup rtl
	$(SIGNOFF) sim noise/folding.toml limiter_folding -j 1 --out build/limiter_folding

# The shares of VDD, the reference and the buffer's feedback resistors in L(100 kHz) by tone
# injection, and the VDD ripple for a -60 dBc spur, outside CI; figures go to doc/records.rst.
# Each corner runs its three ngspice jobs in turn.
supply_noise: setup rtl layout
	$(SIGNOFF) sim noise/supply.toml supply_noise -j 2 --out build/supply_noise

# The amplitude regulator's share of L(100 kHz) by tone injection, one source a run, outside CI;
# figures go to doc/records.rst. Each corner runs two ngspice jobs of its own, so corners run one
# at a time.
regulator_noise: setup rtl layout
	$(SIGNOFF) sim noise/regulator.toml regulator_noise -j 1 --out build/regulator_noise

# Start-up from 50 uA on the transistors at tt against the model's envelope, outside CI; figures
# go to doc/records.rst.
envelope: setup rtl layout extracted
	$(SIGNOFF) sim records/envelope.toml envelope_long model --corner tt -j 2 --out build/envelope

# The rail rejection at 1 MHz with the core held at its equilibrium, at tt and ss_hot, outside CI;
# figures go to doc/records.rst.
psrr_settled: setup rtl layout extracted
	$(SIGNOFF) sim records/psrr_settled.toml psrr_settled -j 2 --out build/psrr_settled

# The core rail through a VDDH dip with the crystal running, at ss_cold and ff_cold, outside CI;
# figures go to doc/records.rst. The depths run at one length and edge, and the lengths and edges
# at the worst depth of both corners.
# A failed run stops none of the three sweeps, but the target still fails.
DIP_WORST ?= 0.5
dip_sweep: setup rtl layout extracted
	status=0; \
	$(SIGNOFF) sim records/dip.toml dip_sweep --at dip_v=0,0.5,1.0,1.25,1.5,1.75,2.0,2.5 --at dip_length=0.8u --at dip_edge=0.2u -j 4 --out build/dip_sweep/depth || status=1; \
	$(SIGNOFF) sim records/dip.toml dip_sweep --at dip_v=$(DIP_WORST) --at dip_length=0.2u,3u --at dip_edge=0.2u -j 4 --out build/dip_sweep/length || status=1; \
	$(SIGNOFF) sim records/dip.toml dip_sweep --at dip_v=$(DIP_WORST) --at dip_length=0.8u --at dip_edge=20n,1u -j 4 --out build/dip_sweep/edge || status=1; \
	exit $$status

# The core rail while VDDH rises over 100 us, with VDD absent and with VDD first, at ss_cold and
# ff_cold, outside CI; figures go to doc/records.rst.
slow_ramp: setup rtl layout extracted
	$(SIGNOFF) sim records/slow_ramp.toml slow_ramp --at vdd_first=0,1 -j 4 --out build/slow_ramp

# The decoder through the OpenROAD flow to its final report, with slack at the slow and fast corners.
flow:
	$(PYTHON) flow/run.py

# Plots and tables of doc/datasheet.rst, from a finished sign-off run.
DATASHEET_RUN ?= build/signoff/xo
# DATASHEET_SOURCE names the run that made the folder, for the tables' first line.
DATASHEET_SOURCE ?=
datasheet: build/datasheet.stamp
	$(PYTHON) -m bleu_quartz.datasheet --run $(DATASHEET_RUN) --out doc $(if $(DATASHEET_SOURCE),--source "$(DATASHEET_SOURCE)")

build/datasheet.stamp: build/setup.stamp
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	touch $@

setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest gdstk
	touch $@

rtl: build/rtl/xo_trim.spice

# The drawn blocks, built from their scripts; no GDS is committed.
DRAWN = xo_core xo_limiter
layout: setup $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py layout/pcells.py
	$(PYTHON) layout/$*.py $@

# Magic's netlists of the drawn blocks with their fingers merged, which the configurations simulate.
# The extraction matches the layout against the schematic, so both rebuild it. With the merged
# netlist named in the configuration, signoff extract writes that one back, so the extraction
# runs with merged set empty and writes Magic's own netlist to build/magic.
extracted: layout $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds circuits/%.spice signoff/%.toml bleu_quartz/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $* -D merged= --to build/magic
	$(PYTHON) -m bleu_quartz.merge_fingers --copies build/magic/$*.spice $@

# Pictures of the drawn blocks for doc/, committed.
layout_plots: layout
	for block in $(DRAWN); do $(PYTHON_EXE) layout/plot.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; done

# abc can hang on a TMPDIR it cannot use, so yosys gets /tmp.
build/rtl/xo_trim.spice: rtl/xo_trim.sv rtl/synth.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp $(YOSYS) -q -c rtl/synth.tcl -l build/rtl/yosys.log

clean:
	rm -rf build .pytest_cache
	find bleu_quartz tests -name __pycache__ -type d -prune -exec rm -rf {} +
