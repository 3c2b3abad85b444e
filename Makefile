# meerkat-phase build

PYTHON ?= python3
RTL := rtl/mkp_phase.sv rtl/mkp_sinc2.sv rtl/mkp_digital.sv rtl/mkp_cosim.sv

.PHONY: all rtl tables replica test signoff clean

all: rtl tables replica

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

build/replica/mkp_ring_sources.sp: scripts/ring_replica.py spice/mkp_ring.sp
	$(PYTHON) scripts/ring_replica.py --ring spice/mkp_ring.sp --out $@

# Sizing tables at tt, ss and ff
tables: build/tables/stage_delay_ff.csv

build/tables/stage_delay_ff.csv: scripts/tables.py scripts/kit.py
	$(PYTHON) scripts/tables.py --out build/tables

# Drawn analog cells, from the schematics' sizes
LAYOUT_CELLS := mkp_mirror mkp_gm mkp_ring mkp_vco
.PHONY: layout
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: scripts/layout.py spice/%.sp build/venv/.gdstk
	build/venv/bin/python3 scripts/layout.py $*

build/layout/mkp_vco.gds: spice/mkp_ring.sp

build/venv/.gdstk:
	test -x build/venv/bin/python3 || python3 -m venv build/venv
	build/venv/bin/python3 -c "import gdstk" 2>/dev/null || build/venv/bin/pip install -q --disable-pip-version-check gdstk
	touch $@

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/adc.toml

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
flow:
	$(PYTHON) scripts/flow.py
