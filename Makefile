# meerkat-phase build

VENV := build/venv
PYTHON ?= $(VENV)/bin/python3
PACKAGES := pytest gdstk numpy matplotlib
RTL := rtl/mkp_phase.sv rtl/mkp_sinc2.sv rtl/mkp_digital.sv rtl/mkp_cosim.sv

.PHONY: all venv rtl tables replica test signoff clean

all: rtl tables replica

# Python with every package that the project imports, inside the work tree
venv: $(VENV)/.packages

$(VENV)/.packages:
	test -x $(VENV)/bin/python3 || python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

# Logic for co-simulation, and a short-reload build for the benches that start awake
rtl: build/rtl/mkp_cosim.vvp build/rtl/mkp_cosim_awake.vvp

build/rtl/mkp_cosim.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

build/rtl/mkp_cosim_awake.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -P mkp_cosim.RELOAD_SAMPLES=4 -o $@ $(RTL)

# Ring source replica for the front-end benches
replica: build/replica/mkp_ring_sources.sp

build/replica/mkp_ring_sources.sp: scripts/ring_replica.py spice/mkp_ring.sp | venv
	$(PYTHON) scripts/ring_replica.py --ring spice/mkp_ring.sp --out $@

# Sizing tables at tt, ss and ff
tables: build/tables/stage_delay_ff.csv

build/tables/stage_delay_ff.csv: scripts/tables.py scripts/kit.py | venv
	$(PYTHON) scripts/tables.py --out build/tables

# Drawn analog cells, from the schematics' sizes
LAYOUT_CELLS := mkp_mirror mkp_gm mkp_ring mkp_vco
.PHONY: layout
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: scripts/layout.py spice/%.sp | venv
	$(VENV)/bin/python3 scripts/layout.py $*

build/layout/mkp_vco.gds: spice/mkp_ring.sp

test: rtl | venv
	$(PYTHON) -m pytest -q tests

# The benches' scripts run as python3, so the venv goes first on PATH
signoff: all layout
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/adc.toml

# Longer runs outside CI, whose figures the README records
.PHONY: sampler crossed parts
parts:
	signoff sim signoff/adc.toml noise_parts headroom --schematic --corner tt,ss,ff -j 6 --out build/parts

sampler:
	signoff sim signoff/adc.toml sampler --corner tt,ss,ff -j 3 --out build/sampler

CROSSED := ss_hot,ff_cold,ss_rlow,ff_rhigh
crossed: all
	signoff sim benches/crossed.toml loop noise ring --corner $(CROSSED) -j 4 --out build/crossed/blocks
	signoff sim benches/crossed.toml tuning --corner $(CROSSED) --at vdd=1.62,1.98 -j 4 --out build/crossed/tuning

clean:
	rm -rf build

# Logic through the OpenROAD flow, into build/flow
.PHONY: flow
flow: | venv
	$(PYTHON) scripts/flow.py
