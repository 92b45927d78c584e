# HASP build, lock run and checks

# a recipe that pipes into tee fails when its simulation does
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CELLS := hasp_bias hasp_ring hasp_sampler hasp_div5 hasp_aliasdiv \
         hasp_detector hasp_pump_p hasp_pump_i hasp_prescaler hasp_outbuf
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: netlist
netlist: $(NETLISTS) build/netlist/hasp_ring_wired.spice

# the ring with the floorplan sketch's wire loads, the reference for the drawn ring
build/netlist/hasp_ring_wired.spice: build/netlist/hasp_ring.spice blocks/hasp_ring/floorplan.md blocks/hasp_ring/wire_loads.py
	python3 blocks/hasp_ring/wire_loads.py build/netlist/hasp_ring.spice blocks/hasp_ring/floorplan.md $@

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

# two-run loop at typical as CI runs it, with its figures and the lock transient plot
LOCK_RUN := build/signoff/hasp.sim.loop/spec/loop/typical
.PHONY: lock
lock: deps netlist layout
	@mkdir -p build/lock
	signoff sim signoff/hasp.toml loop --corner typical | tee build/lock/figures.txt
	$(PYTHON) benches/plot_lock.py $(LOCK_RUN) doc/plots/lock_typical.png

# one-run loop at a corner (CORNER, default typical): the sign-off tool checks and leaves the
# corner's header and netlist, then the whole transistor deck runs from about 10 ps of error
# until settled and held (one to two hours of one thread)
CORNER ?= typical
ONE_RUN = build/lock-one-run/$(CORNER)
.PHONY: lock-one-run
lock-one-run: deps netlist layout
	@mkdir -p $(ONE_RUN)
	HASP_LOOP_FORM=inputs signoff sim signoff/hasp.toml loop --corner $(CORNER) --out $(ONE_RUN)/signoff \
	  || grep -q "header and netlist checked" $(ONE_RUN)/signoff/spec/loop/$(CORNER)/command.log
	SPICE_USERINIT_DIR=$(CURDIR)/$(ONE_RUN)/signoff/spice $(PYTHON) benches/loop.py --form one-run \
	  --header $(ONE_RUN)/signoff/spec/loop/$(CORNER)/header.spice \
	  --netlist $(ONE_RUN)/signoff/spec/loop/$(CORNER)/cells.spice \
	  --dir $(ONE_RUN)/run --corner $(CORNER) | tee $(ONE_RUN)/figures.txt

# two-run loop on another target code (TARGET, 0 to 9 but 2 and 7) at a corner, outside CI
TARGET ?= 9
.PHONY: lock-target
lock-target: deps netlist layout
	@mkdir -p build/lock-target
	HASP_LOOP_TARGET=$(TARGET) signoff sim signoff/hasp.toml loop --corner $(CORNER) \
	  --out build/lock-target/k$(TARGET)-$(CORNER) | tee build/lock-target/k$(TARGET)-$(CORNER).txt

# block benches once at the crossings of the specification's ranges, outside CI;
# the table, misses too, is kept in build/crossings/results.md
.PHONY: crossings
crossings: deps netlist
	$(PYTHON) benches/crossings.py

# draw the ring in Magic and write its GDS
# Magic reads its stdin after a script that stops on an error, so stdin is closed to end it
# there. The old GDS is removed first, so a failed run never leaves a stale one behind.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RING_GDS := build/layout/hasp_ring.gds
.PHONY: layout
layout:
	@mkdir -p build/layout
	@rm -f $(RING_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hasp_ring/hasp_ring.tcl < /dev/null
	@test -s $(RING_GDS) || (echo "$(RING_GDS) is missing or empty"; exit 1)

# the control logic through the stock OpenROAD flow, into build/flow
.PHONY: flow
flow:
	flow/run.sh

# picture of the routed logic from the last `make flow`
.PHONY: logic-plot
logic-plot:
	klayout -zz -r layout/plot_layout.py -rd gds=build/flow/results/sky130hd/hasp_ctrl/base/6_final.gds \
	  -rd png=doc/plots/logic_layout.png -rd size=600x600 -rd layers=67/20,68/20,69/20,70/20,71/20,72/20

# layout picture, and the tuning curves and band table of the last `signoff run` of signoff/hasp.toml
.PHONY: ring-plots
ring-plots: layout
	klayout -zz -r layout/plot_layout.py -rd gds=$(RING_GDS) -rd png=doc/plots/ring_layout.png
	$(PYTHON) benches/plot_tuning.py build/signoff/hasp/spec doc/plots/tuning_curves.png | tee build/layout/bands.md

# the test command
.PHONY: check
check: deps netlist layout
	$(PYTHON) -m pytest -q tests
	@# The first configuration prints as it runs; the others run beside it into logs that
	@# are printed when it ends, so the whole check takes about as long as the longest one.
	@mkdir -p build/check
	@set -- $(CONFIGS); first=$$1; shift; pids=""; \
	for config in "$$@"; do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config, beside the first, log build/check/$$name.log"; \
	  signoff run $$config > build/check/$$name.log 2>&1 & pids="$$pids $$!:$$config:$$name"; \
	done; \
	echo "== signoff run $$first"; \
	status=0; signoff run $$first || status=1; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; rest=$${entry#*:}; \
	  wait $$pid || status=1; \
	  echo "== signoff run $${rest%%:*}"; cat build/check/$${rest#*:}.log; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status
