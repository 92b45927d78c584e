# HASP build, lock run and checks

CELLS := hasp_bias hasp_ring hasp_sampler hasp_div5 hasp_aliasdiv \
         hasp_detector hasp_pump_p hasp_pump_i hasp_prescaler hasp_outbuf
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: netlist
netlist: $(NETLISTS)

# netlist one leaf as a subcircuit
.SECONDEXPANSION:
build/netlist/%.spice: blocks/$$*/$$*.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist $<
	@test -s $@
	@! grep -nE '^[^*].*\bnet[0-9]+\b' $@ || (echo "unnamed net in $@"; rm -f $@; exit 1)

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# install the Python packages the benches and tests import
.PHONY: deps
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

.PHONY: test
test: deps
	$(PYTHON) -m pytest -q tests

# lock run at typical, with its figures and the lock transient plot
.PHONY: lock
lock: deps netlist build/headers/typical.spice
	@mkdir -p build/lock
	cat $(NETLISTS) > build/lock/cells.spice
	$(PYTHON) benches/loop.py --header build/headers/typical.spice \
	  --netlist build/lock/cells.spice --dir build/lock --corner typical | tee build/lock/figures.txt
	$(PYTHON) benches/plot_lock.py build/lock doc/plots/lock_typical.png

# the test command
.PHONY: check
check: deps netlist
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

# model header for runs outside the sign-off tool
build/headers/%.spice: signoff/hasp.limits.toml benches/corner.py
	@mkdir -p build/headers
	$(PYTHON) benches/corner.py $* $@

# loop at typical with one leaf on transistors and the rest behavioural
.PHONY: swap-%
swap-%: build/netlist/%.spice build/headers/typical.spice
	@mkdir -p build/swap/$*
	cat $(filter-out spice/behavioural/$*.spice,$(wildcard spice/behavioural/*.spice)) \
	  build/netlist/$*.spice > build/swap/$*/cells.spice
	$(PYTHON) benches/loop.py --allow-views --header build/headers/typical.spice \
	  --netlist build/swap/$*/cells.spice --dir build/swap/$* | tee build/swap/$*/figures.txt

# one block deck at one corner, e.g. make deck DECK=benches/blocks/bias_start.sp CORNER=slow,
# optionally at another temperature with TEMP=-40
CORNER ?= typical
.PHONY: deck
deck: netlist
	$(PYTHON) benches/run_deck.py $(DECK) $(CORNER) $(TEMP)
