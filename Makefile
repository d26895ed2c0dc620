PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all main model bias count ssc ssc-sweep logic flow plots test unit signoff pending clean layout lef layout-png

all: layout lef

DRAWN := pearc_osc pearc_dtse

# Magic exits 0 when its script stops on an error, so the build is judged by the GDS it leaves.
layout:
	mkdir -p build
	@for cell in $(DRAWN); do \
		rm -rf build/$$cell; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/$$cell.log 2>&1; \
		test -s build/$$cell/$$cell.gds || { grep -i error build/$$cell.log; echo "layout/$$cell.tcl failed, see build/$$cell.log"; exit 1; }; \
	done

# Magic reads the saved cell for its ports, so the abstract is written from the .mag beside the GDS.
lef: layout
	@for cell in $(DRAWN); do \
		rm -f build/$$cell/$$cell.lef; \
		CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) layout/abstract.tcl < /dev/null > build/$${cell}_lef.log 2>&1; \
		test -s build/$$cell/$$cell.lef || { grep -i error build/$${cell}_lef.log; echo "layout/abstract.tcl failed for $$cell, see build/$${cell}_lef.log"; exit 1; }; \
	done

# doc/pearc_osc_layout.png and doc/pearc_dtse_layout.png are committed, and this redraws them after a change to the layout
layout-png: layout
	klayout -zz -r layout/layout_png.py -rd gds=build/pearc_osc/pearc_osc.gds -rd png=doc/pearc_osc_layout.png -rd width=900 -rd height=1350
	klayout -zz -r layout/layout_png.py -rd gds=build/pearc_dtse/pearc_dtse.gds -rd png=doc/pearc_dtse_layout.png -rd width=900 -rd height=800

main:
	signoff sim signoff/pearc.toml clock --corner tt

model: layout
	signoff sim signoff/pearc.toml model --corner tt

bias: layout
	signoff sim signoff/pearc.toml bias --corner tt

count: layout
	signoff sim signoff/pearc.toml count --corner tt

ssc: layout
	signoff sim signoff/pearc.toml ssc --corner tt

# Every DAC code at trim code 16 on the extracted core, too long for sign-off; the README records its results.
CORNER ?= tt
ssc-sweep: layout
	PEARC_SSC_RUNS=all signoff sim signoff/pearc.toml ssc --corner $(CORNER) --out build/ssc_sweep_$(CORNER)

logic:
	signoff sim signoff/pearc.toml testmode_bench --corner tt
	signoff sim signoff/pearc.toml testmode_reset --corner tt
	signoff sim signoff/pearc.toml ssc_bench --corner tt
	signoff sim signoff/pearc.toml ssc_reset --corner tt

flow:
	signoff sim signoff/pearc.toml testmode_flow --corner tt
	signoff sim signoff/pearc.toml ssc_flow --corner tt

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
