# ---------------------------------------------------------------------------
# Makefile  netlists, benches and tests of spantick
# ---------------------------------------------------------------------------

PYTHON   ?= .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/spantick.toml
CORNER   ?= tt

LEAF_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(LEAF_CELLS:%=build/netlist/%.spice)

.PHONY: all netlists main check test signoff pending bench clean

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

netlists: $(NETLISTS)

# xschem comments out the top .subckt line unless top_is_subckt is set
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* has no .subckt line" && false)

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

main: .venv/done netlists
	signoff sim $(CONFIG) ring --corner tt

bench: .venv/done netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: .venv/done netlists
	$(PYTHON) -m pytest -q tests

signoff: .venv/done netlists
	signoff run $(CONFIG)

check: test signoff pending

pending:
	@echo '--- signoff/pending ---'
	@cat signoff/pending

clean:
	rm -rf build
