PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all main model bias count logic flow plots test unit signoff pending clean layout layout-png

all: layout

# Magic exits 0 when its script stops on an error, so the build is judged by the GDS it leaves.
layout:
	rm -rf build/pearc_osc
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pearc_osc.tcl < /dev/null > build/pearc_osc.log 2>&1
	@test -s build/pearc_osc/pearc_osc.gds || { grep -i error build/pearc_osc.log; echo "layout/pearc_osc.tcl failed, see build/pearc_osc.log"; exit 1; }

# doc/pearc_osc_layout.png is committed, and this redraws it after a change to the layout
layout-png: layout
	klayout -zz -r layout/pearc_osc_png.py -rd gds=build/pearc_osc/pearc_osc.gds -rd png=doc/pearc_osc_layout.png

main:
	signoff sim signoff/pearc.toml clock --corner tt

model: layout
	signoff sim signoff/pearc.toml model --corner tt

bias: layout
	signoff sim signoff/pearc.toml bias --corner tt

count: layout
	signoff sim signoff/pearc.toml count --corner tt

logic:
	signoff sim signoff/pearc.toml testmode_bench --corner tt
	signoff sim signoff/pearc.toml testmode_reset --corner tt

flow:
	signoff sim signoff/pearc.toml testmode_flow --corner tt

# The datasheet's curves are committed, and this redraws them from the bench outputs of a sign-off run.
RUN ?= build/signoff/pearc
plots:
	$(PYTHON) doc/plots.py $(RUN)

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: all
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending

test: unit pending signoff

clean:
	rm -rf build
