# LASVOR: resistorless, op-amp-free voltage reference on SKY130.
#   make netlist                        leaf netlists from the xschem sources into build/netlist/
#   make sim CORNER=tt TEMP=27 VDD=1.8  the whole reference at transistor level at one corner
#   make test                           the measurement code's tests, then signoff on each configuration
#   make plots                          the datasheet's plots, after make test
PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
CORNER   ?= tt
TEMP     ?= 27
VDD      ?= 1.8
CODE     ?= 4

LEAVES   := lasvor_startup lasvor_ptat lasvor_loops lasvor_sum lasvor_out
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist sim test pytest signoff plots clean
all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) -N $*.spice $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; cat $(@D)/$*.log; exit 1; }

sim: netlist
	$(PYTHON) -m lasvor.sim --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) --code $(CODE)

pytest:
	$(PYTHON) -m pytest -q

# every configuration in signoff/ (the locked limits files are included, not run)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlist
	@set -e; for c in $(CONFIGS); do echo "signoff run $$c"; signoff run $$c; done

test: pytest signoff

# the datasheet's plots (doc/*.png), from the last signoff run and one make-sim deck
plots: netlist
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
