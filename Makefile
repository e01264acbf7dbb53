# ---------------------------------------------------------------------------
# Makefile  netlists, benches and tests of spantick
# ---------------------------------------------------------------------------

PYTHON   ?= .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/spantick.toml
CONFIGS  := signoff/spantick.toml signoff/spantick_bias.toml
CORNER   ?= tt

LEAF_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(LEAF_CELLS:%=build/netlist/%.spice)

.PHONY: all netlists model layout extracted logic logic_cells main check test signoff pending bench crossings \
        supply_step stage1_change model_records model_temperature model_trim clean

all: netlists

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Leaf netlists
# ---------------------------------------------------------------------------

BIAS_PARTS := build/netlist/ref_core.spice build/netlist/ctat_gen.spice \
              build/netlist/trim_latch.spice build/netlist/trim_bit.spice \
              spice/trim_array.sp spice/bias.sp

netlists: $(NETLISTS) build/netlist/bias.spice

# schematic of the bias core, the cell of the analog configuration
build/netlist/bias.spice: $(BIAS_PARTS)
	@mkdir -p $(@D)
	cat $^ > $@

# xschem comments out the top .subckt line unless top_is_subckt is set
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* has no .subckt line" && false)

# ---------------------------------------------------------------------------
# Verilog-A period model
# ---------------------------------------------------------------------------

model: build/va/spantick_va.osdi

build/va/spantick_va.osdi: va/spantick_va.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > $(@D)/spantick_va.log 2>&1 || (cat $(@D)/spantick_va.log && false)

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/bias.gds

# Magic leaves EXTBlock out of its GDS, so extblock.py adds it
build/layout/bias.gds: layout/bias.tcl layout/extblock.py
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias.tcl $@ > $(@D)/bias.log 2>&1
	@if grep '^Error' $(@D)/bias.log; then rm -f $@; exit 1; fi
	$$PYTHON_EXE layout/extblock.py $@ bias

# Magic's extraction with the parallel units of each bit merged
extracted: build/extracted/bias_merged.spice

build/extracted/bias_merged.spice: build/layout/bias.gds build/netlist/bias.spice spantick/merge.py
	signoff extract -D merged= signoff/spantick_bias.toml bias
	$(PYTHON) -m spantick.merge build/extracted/bias.spice $@

doc/bias_layout.png: build/layout/bias.gds layout/plot.py
	$$PYTHON_EXE layout/plot.py $< $@

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

LOGIC_RESULTS := build/logic/results/ihp-sg13g2/trim_seq/base

# The flow script runs the OpenROAD flow only when its inputs changed.
logic: .venv/done
	$(PYTHON) benches/logic_flow.py --flow-only
	$(PYTHON) -m spantick.logic_netlist $(LOGIC_RESULTS)/6_final.v build/logic/trim_seq.spice

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

main: .venv/done netlists logic
	signoff sim $(CONFIG) ring --corner tt

bench: .venv/done netlists model logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: .venv/done netlists model logic
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the target fails if any of them fails
signoff: .venv/done netlists model layout extracted logic
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff pending

# ---------------------------------------------------------------------------
# Records outside CI
# ---------------------------------------------------------------------------

RECORDS   := signoff/records.toml
CROSSINGS := ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs

# shortest bench of each block at the crossings of the ranges
crossings: .venv/done netlists model logic
	signoff sim $(RECORDS) ref_dc ref_start stage_ramp hold_leak idle \
	  --corner $(CROSSINGS) --out build/crossings -j 2

# trim_seq in the kit's cells at tt, by itself
logic_cells: logic
	signoff sim $(RECORDS) logic_cells --corner tt --out build/logic_cells

# whole circuit through the 1 us step from 1.1 V to 1.3 V
supply_step: .venv/done netlists model logic
	signoff sim $(RECORDS) supply_step --corner tt_low --out build/supply_step -j 1

# trim_seq and the model with a zero word arriving inside stage 1
stage1_change: .venv/done model
	signoff sim $(RECORDS) logic_stage1_change --corner tt_low --out build/stage1_change -j 1

# period model alone over temperature and over every code, at each corner;
# the plots are drawn from whatever records exist, and the target fails if
# a corner gave none
MODEL_RECORDS := signoff/model_records.toml
MODEL_CORNERS := tt,ss_cold,ff_hot

model_records: model_temperature model_trim

model_temperature: .venv/done netlists model extracted logic
	rm -f build/records/model_temperature_*.csv
	@status=0; signoff sim $(MODEL_RECORDS) model_temperature --corner $(MODEL_CORNERS) \
	  --out build/model_temperature -j 2 || status=1; \
	$(PYTHON) doc/plot_model_temperature.py build/records doc/model_temperature.png || status=1; exit $$status

model_trim: .venv/done netlists model extracted logic
	rm -f build/records/model_trim_*.csv
	@status=0; signoff sim $(MODEL_RECORDS) model_trim --corner $(MODEL_CORNERS) \
	  --out build/model_trim -j 2 || status=1; \
	$(PYTHON) doc/plot_model_trim.py build/records doc/model_trim.png || status=1; exit $$status

pending:
	@echo '--- signoff/pending ---'
	@cat signoff/pending

clean:
	rm -rf build
