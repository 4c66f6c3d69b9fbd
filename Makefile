# cicada-hop: build, simulate and sign off
PYTHON ?= python3
CONFIG := signoff/cicada_hop.toml

.PHONY: setup tables test typical bands hop divider trim headroom model logic flow crossed signoff plots layout layout-plot core-signoff clean

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

tables:
	$(PYTHON) sizing/tables.py build/tables

test:
	$(PYTHON) -m pytest -q tests

# main job: the whole circuit at the typical corner, bands 1, 2 and 3
typical: bands

bands hop: layout
	signoff sim $(CONFIG) $@ --corner tt

divider trim headroom model: layout
	signoff sim $(CONFIG) $@ --corner tt --samples 0

# hop_logic's RTL: lint, testbench and reset test, no layout needed
logic:
	signoff sim $(CONFIG) logic --corner tt

# hop_logic through OpenROAD-flow-scripts on sky130hd, about 2 minutes on 2 cores
flow:
	signoff sim $(CONFIG) flow --corner tt

signoff: layout
	signoff run $(CONFIG)

# crossed corners, outside CI: each block's shortest bench once at each corner of corners/crossed.toml
CROSSED := ss_hot_lowrc ff_cold_highrc ff_hot_lowvdd tt_cold tt_hot
JOBS ?= 8
crossed: layout
	rm -rf build/crossed && mkdir -p build/crossed
	for corner in $(CROSSED); do \
	  for bench in divider headroom bands; do \
	    echo "signoff sim corners/crossed.toml $$bench --corner $$corner --samples 0 -j 1 --out build/crossed/$$bench.$$corner > build/crossed/$$bench.$$corner.log 2>&1 || echo $$bench $$corner: non-zero exit, a missed row or a failed run >> build/crossed/exits.txt"; \
	  done; \
	  echo "signoff sim corners/crossed_core.toml core --corner $$corner -j 1 --out build/crossed/core.$$corner > build/crossed/core.$$corner.log 2>&1 || echo core $$corner: non-zero exit, a missed row or a failed run >> build/crossed/exits.txt"; \
	done | xargs -P $(JOBS) -I{} sh -c "{}"
	grep -h "^row" build/crossed/*.log

# drawn mixer core; GDS stays in build/
layout: build/gds/mixer_core.gds

build/gds/mixer_core.gds: layout/mixer_core.py
	$(PYTHON) layout/mixer_core.py $@

layout-plot: build/gds/mixer_core.gds
	$(PYTHON) layout/plot.py $< doc/plots/mixer_core.png

core-signoff: layout
	signoff run signoff/mixer_core.toml

# datasheet plots from the last signoff run
SPEC_RUNS := build/signoff/cicada_hop/spec
plots:
	$(PYTHON) doc/plots.py $(SPEC_RUNS)/bands/tt $(SPEC_RUNS)/hop/tt $(SPEC_RUNS)/model $(SPEC_RUNS)/trim

clean:
	rm -rf build
