# dholna: build, test and sign-off targets

CONFIG := signoff/dholna.toml
CONFIGS := signoff/dholna.toml signoff/lna_core.toml signoff/lna_bias.toml
BENCHES := ac noise balance stability loop wake sleep startup function mode rest model model_match \
	headroom schematic_match schematic_balance
CELLS := lna_core lna_bias
VENV := build/venv
PYTHON := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# a failing run piped into tee must fail its target
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all layout model venv test signoff pending lock oppoint crossings balance-200 balance-corners mismatch-slow linearity \
	two-tone bias-sensitivity ageing touchstone iip2 iip2-samples \
	figures curves tables \
	$(addprefix sim-,$(BENCHES)) clean

all: venv layout model

# the Verilog-A model, compiled for ngspice
model: build/model/dholna.osdi

build/model/dholna.osdi: model/dholna.va
	mkdir -p build/model
	openvaf $< -o $@

# pinned Python packages, in a virtual environment of the project's own
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# drawn cells, one Magic script each
layout: $(foreach cell,$(CELLS),build/layout/$(cell).gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.magic.log 2>&1 || { tail -20 $*.magic.log; exit 1; }
	test -s $@

test: venv
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole; the target fails unless each ends in PASS or OPEN.
# About 14 minutes on 8 cores.
signoff: all
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config | tee $$log || status=1; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; \
	grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || echo none; \
	exit $$status

lock:
	signoff lock

pending:
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || echo none

# one bench at the typical corner on the extracted cells, while designing
$(addprefix sim-,$(BENCHES)): sim-%: all
	signoff sim $(CONFIG) $* --corner tt

# device figures of the gain stage at the four corners, schematic only
oppoint: all
	signoff sim $(CONFIG) oppoint --schematic

# records too long for CI, written up in the README and the datasheet
crossings: all
	@echo "ten crossings of the specification's ranges, about 3 minutes on 8 cores"
	signoff run signoff/crossings/crossings.toml | tee build/crossings.signoff.log

balance-200: all
	@echo "200 mismatch samples of the balance bench at tt, about 2 minutes on 8 cores"
	signoff sim $(CONFIG) balance --corner tt --samples 200 | tee build/balance-200.log

# the imbalance rows, stated at tt, over 30 mismatch samples at the other locked corners,
# on the extracted cells and on the schematics
# A missed row ends signoff sim with 1, so the second bench runs anyway and the target
# fails after it.
balance-corners: all
	@echo "30 mismatch samples of both balance benches at ss_hot, ss_cold and ff_hot, about 12 minutes on 2 cores"
	@status=0; \
	signoff sim $(CONFIG) balance --corner ss_hot,ss_cold,ff_hot --samples 30 -j 2 \
	  --out build/signoff/balance_corners.sim | tee build/balance-corners.log || status=1; \
	signoff sim $(CONFIG) schematic_balance --corner ss_hot,ss_cold,ff_hot --samples 30 -j 2 \
	  --out build/signoff/schematic_balance_corners.sim | tee build/schematic-balance-corners.log || status=1; \
	exit $$status

# every row that the slow corner can bind, over 30 mismatch samples at ss_hot
mismatch-slow: all
	@echo "30 mismatch samples at ss_hot of every row the slow corner binds, about 30 minutes on 8 cores"
	signoff run signoff/records/mismatch_slow.toml | tee build/mismatch-slow.signoff.log

# two tones of -30 and -25 dBm at 2.4 GHz on the extracted cells, tt and ss_hot, lp low and high
two-tone: all
	@echo "two-tone IIP3 on the extracted cells at tt and ss_hot with lp low and high, 20 to 35 minutes on 8 cores"
	signoff sim signoff/records/records.toml two_tone --corner tt,ss_hot | tee build/two-tone.log

# mismatch budget of the bias current by device group, schematic, about 2 minutes
BIAS_RUNS := build/signoff/bias_sensitivity.sim
bias-sensitivity: all
	@echo "bias current budget by device group, schematic, about 2 minutes on 8 cores"
	signoff sim signoff/records/bias_sensitivity.toml bias_budget --schematic -j 3
	signoff sim signoff/records/bias_sensitivity.toml bias_samples --schematic --samples 30 -j 3
	$(PYTHON) -m benches.bias_sensitivity --table $(BIAS_RUNS).bias_budget/spec/bias_budget \
	  $(BIAS_RUNS).bias_samples/spec/bias_samples | tee build/bias-sensitivity.log

# three-port S-parameters at the pins, four locked corners and both modes, into
# build/touchstone (15 to 25 s on 2 cores)
TOUCHSTONE_RUNS := build/signoff/touchstone.sim
touchstone: all
	@start=$$(date +%s); \
	signoff sim signoff/records/touchstone.toml touchstone --corner tt,ss_cold,ss_hot,ff_hot \
	  -j 2 --out $(TOUCHSTONE_RUNS) | tee build/touchstone.log; \
	rm -rf build/touchstone; mkdir -p build/touchstone; \
	cp $(TOUCHSTONE_RUNS)/spec/touchstone/*/dholna_*.s3p build/touchstone/; \
	ls build/touchstone/*.s3p; \
	echo "Touchstone files in build/touchstone, $$(( $$(date +%s) - start )) s"

# IIP2 from tones at 1.0 and 1.4 GHz on the extracted cells, high gain, at tt and ss_hot,
# and over 30 mismatch samples at tt; both are part of make linearity
iip2: all
	@echo "IIP2 at tt and ss_hot, about 3 minutes on 8 cores"
	signoff sim signoff/records/linearity.toml iip2 --corner tt,ss_hot -j 2 \
	  --out build/signoff/iip2.sim | tee build/iip2.log

iip2-samples: all
	@echo "IIP2 over 30 mismatch samples at tt, about 15 minutes on 8 cores"
	signoff sim signoff/records/linearity.toml iip2 --corner tt --samples 30 -j 8 \
	  --out build/signoff/iip2_samples.sim | tee build/iip2-samples.log

# hot-carrier, soft-breakdown and electromigration cases on the extracted cells,
# tt and ss_hot in parallel (11 to 14 minutes on 2 cores)
AGEING_RUNS := build/ageing/runs
ageing: all
	@echo "ageing: 14 cases at tt and ss_hot on 2 cores, 11 to 14 minutes"
	@rm -rf $(AGEING_RUNS) && mkdir -p build/ageing
	@signoff sim signoff/records/ageing.toml ageing --corner tt,ss_hot -j 2 --out $(AGEING_RUNS) \
	  > build/ageing/sim.log 2>&1 & pid=$$!; \
	$(PYTHON) -m benches.ageing --follow $(AGEING_RUNS) $$pid; \
	wait $$pid || { cat build/ageing/sim.log; exit 1; }
	@cat build/ageing/sim.log
	$(PYTHON) -m benches.ageing --table $(AGEING_RUNS) build/ageing/ageing.txt

# P1dB and two-tone IIP3 of the extracted cells and the fitted model at the four locked
# corners in both modes, after the IIP2 runs
LINEARITY_RUNS := build/signoff/linearity.sim.linearity/spec/linearity
linearity: all iip2 iip2-samples
	@echo "IIP3 and P1dB of the cells and the model at four corners, about 30 minutes on 8 cores"
	signoff sim signoff/records/linearity.toml linearity --corner tt,ss_cold,ss_hot,ff_hot -j 4 \
	  | tee build/linearity.log
	$(PYTHON) -m benches.linearity --record $(LINEARITY_RUNS) build/signoff/iip2.sim/spec/iip2 \
	  build/signoff/iip2_samples.sim/spec/iip2

# the layout PNGs of the docs, from the drawn cells, with a Python that has KLayout's module
figures: layout
	@test -n "$(PYTHON_EXE)" || { echo "make figures needs PYTHON_EXE, a Python with KLayout's module"; exit 1; }
	$(PYTHON_EXE) doc/figures/layout_png.py

# the datasheet's curves, which read the runs of make signoff and make balance-200
curves: venv
	$(PYTHON) doc/figures/curves_png.py

# the datasheet's tables of characteristics and model parameters, from the runs of make signoff
tables: venv
	$(PYTHON) doc/tables.py

clean:
	rm -rf build .pytest_cache
