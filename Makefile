# cicada-hop: build, simulate and sign off
PYTHON ?= python3
CONFIG := signoff/cicada_hop.toml

.PHONY: setup tables test typical bands hop divider trim signoff plots layout layout-plot core-signoff clean

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

tables:
	$(PYTHON) sizing/tables.py build/tables

test:
	$(PYTHON) -m pytest -q tests

# main job: the whole circuit at the typical corner, bands 1, 2 and 3
typical: bands

bands hop:
	signoff sim $(CONFIG) $@ --corner tt

divider trim:
	signoff sim $(CONFIG) $@ --corner tt --samples 0

signoff:
	signoff run $(CONFIG)

# drawn mixer core; GDS stays in build/
layout: build/gds/mixer_core.gds

build/gds/mixer_core.gds: layout/mixer_core.py
	$(PYTHON) layout/mixer_core.py $@

layout-plot: build/gds/mixer_core.gds
	$(PYTHON) layout/plot.py $< doc/plots/mixer_core.png

core-signoff: layout
	signoff run signoff/mixer_core.toml

# datasheet plots from the tt runs of the last signoff run
plots:
	$(PYTHON) doc/plots.py build/signoff/cicada_hop/spec/bands/tt build/signoff/cicada_hop/spec/hop/tt

clean:
	rm -rf build
