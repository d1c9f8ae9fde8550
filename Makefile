SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

# searched only when the environment is built, where no 3.12 stops make
PYTHON_BASE ?= $(or $(shell bin/python312 2>/dev/null),$(error no Python 3.12 found (looked for python3.12 on PATH and under pyenv); install Python 3.12))
VENV := .venv
PY := $(VENV)/bin/python
export PDK := ihp-sg13g2

# ihp-gdsfactory goes in without its dependencies, which would pull in
# gdsfactoryplus, so the packages that its import needs are named here
REQUIREMENTS := "gdsfactory~=9.51.0" "gplugins[sax]~=2.1.0" pdk-schema scikit-rf \
	klayout numpy scipy spicelib pytest

# uv reads the system's certificate store only when asked to
export UV_SYSTEM_CERTS := 1

# uv from PATH, or else installed into the Python 3.12 found and run from it,
# because the system's own Python may refuse installs; the environment is
# named to uv by its interpreter, since uv run from a Python would otherwise
# install into that Python
UV = $(or $(shell command -v uv 2>/dev/null),"$(PYTHON_BASE)" -m uv)

# the bytecode is compiled at install, because with PYTHONDONTWRITEBYTECODE set
# every process would compile gdsfactory and its dependencies again on import
$(VENV)/done:
	command -v uv >/dev/null || "$(PYTHON_BASE)" -m pip install -q uv
	$(UV) venv -q --allow-existing -p "$(PYTHON_BASE)" $(VENV)
	$(UV) pip install -q --python $(PY) --compile-bytecode $(REQUIREMENTS)
	$(UV) pip install -q --python $(PY) --compile-bytecode --no-deps ihp-gdsfactory==2.0.1
	$(PY) -c "import gdsfactory, ihp, klayout.db, numpy, scipy, spicelib, pytest"
	touch $@

.PHONY: env
env: $(VENV)/done

CELLS := rift_cmlbuf rift_bias
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/rift_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
OPERATING := $(CELLS:%=build/operating/%/done)
CHECKS := $(CELLS:%=build/rift-check/%.json)
# the row builder lays rows out of built cells and generates none, so an
# edit to it rebuilds no cell
LAYOUT_SOURCES := $(filter-out layout/row.py,$(wildcard layout/*.py)) rules/template.toml
CHECK_SOURCES := $(wildcard rift_check/*.py) layout/template.py rules/template.toml rules/decks.toml rules/current.toml
LIBRARY_CELLS := rift_cmlbuf
LIBERTY := build/lib/rift_typ.lib build/lib/rift_slow.lib
MODELS := $(LIBRARY_CELLS:%=build/verilog/%.v)
RUN := PYTHONPATH=$(CURDIR) $(PY)
CELL_LEF := $(CELLS:%=build/lef/%.lef)
BLOCK_DEF := build/block/rift_tx.def
BLOCK_GDS := build/block/rift_tx.gds
BLOCK_VIEWS := block/views.py block/supply.py
BLOCK_SCHEMATIC := build/block/rift_tx.spice
BLOCK_OPERATING := build/operating/rift_tx/done
BLOCK_CHECK := build/rift-check/rift_tx.json

# ngspice runs at a time in each operating target, by default the core count
WORKERS ?=
WORKERS_OPTION := $(if $(WORKERS),--workers $(WORKERS))

# the kit and the flow's platform are found through the environment, and
# every step but the environment itself needs them
ifeq ($(filter env clean $(VENV)/done,$(MAKECMDGOALS)),)
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/.),)
$(error PDK_ROOT does not hold ihp-sg13g2; set it to the folder that holds the kit)
endif
ifeq ($(wildcard $(FLOW_HOME)/platforms/ihp-sg13g2/.),)
$(error FLOW_HOME does not hold the ihp-sg13g2 platform; set it to the flow folder of OpenROAD-flow-scripts)
endif
endif

.DEFAULT_GOAL := all
.SECONDEXPANSION:
.PHONY: all gds lef extract operating lib verilog check block supply drop spacing picture views test signoff bench clean

all: gds lef extract operating lib verilog check block supply drop spacing

gds: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)
operating: $(OPERATING)
check: $(CHECKS) $(BLOCK_CHECK)
lib: $(LIBERTY)
verilog: $(MODELS)
block: $(BLOCK_GDS)
supply: build/block/supply.json
drop: build/block/drop.txt
spacing: build/spacing/cells.txt build/spacing/rift_tx.txt

build/gds/%.gds: cells/%/layout.py $(LAYOUT_SOURCES) | $(VENV)/done
	@mkdir -p $(@D)
	$(RUN) -m cells.$*.layout --output $@

# the bias cell draws its reference diode with the buffer's tail source code
build/gds/rift_bias.gds: cells/rift_cmlbuf/layout.py

build/lef/%.lef: build/gds/%.gds rules/cells/%.toml layout/lef.py | $(VENV)/done
	$(RUN) -m layout.lef $< --cell $* --ports rules/cells/$*.toml --output $@

build/lef/rift_site.lef: rules/template.toml layout/lef.py layout/template.py | $(VENV)/done
	$(RUN) -m layout.lef --site --output $@

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice signoff/rift.toml
	signoff extract signoff/rift.toml $*

# one characterisation writes the libraries of both corners
$(LIBERTY) &: $(EXTRACTED) $(LEF) $(CELLS:%=rules/cells/%.toml) char/characterise.py char/measure.py char/ngspice.py char/liberty.py char/library.toml rift_check/declarations.py signoff/rift.toml | $(VENV)/done
	$(RUN) -m char.characterise --output build/lib --lef build/lef

build/verilog/%.v: cells/$$*/$$*.v $(LIBERTY) char/verilog.py char/liberty.py | $(VENV)/done
	$(RUN) -m char.verilog $< --cell $* --typical build/lib/rift_typ.lib --slow build/lib/rift_slow.lib --output $@

# operating points of deck (b) at the em corner; the fixture of a cell may
# instantiate any other cell, so every extracted netlist is a prerequisite
build/operating/%/done: $(EXTRACTED) rules/cells/%.toml rules/current.toml char/operating.py char/characterise.py char/library.toml signoff/rift.toml signoff/rift.limits.toml | $(VENV)/done
	@rm -f $@
	$(RUN) -m char.operating --cell $* --output $(@D) $(WORKERS_OPTION)
	touch $@

# the block runs on the renamed netlists that its cells' own targets write
$(BLOCK_OPERATING): $(BLOCK_SCHEMATIC) $(OPERATING) rules/blocks/rift_tx.toml rules/current.toml char/operating.py char/characterise.py char/library.toml signoff/rift.toml signoff/rift.limits.toml | $(VENV)/done
	@rm -f $@
	$(RUN) -m char.operating --block rift_tx --output $(@D) $(WORKERS_OPTION)
	touch $@

# a failing check leaves its report for the marker browser and loses its
# JSON, so that the next make runs it again
build/rift-check/%.json: build/gds/%.gds build/operating/%/done rules/cells/%.toml cells/$$*/$$*.spice $(CHECK_SOURCES) | $(VENV)/done
	$(RUN) -m rift_check $< --cell $* --rules rules --report $(@D) --op $(sort $(wildcard build/operating/$*/*.raw))

$(BLOCK_CHECK): $(BLOCK_GDS) $(BLOCK_OPERATING) rules/blocks/rift_tx.toml $(BLOCK_SCHEMATIC) $(CHECK_SOURCES) | $(VENV)/done
	$(RUN) -m rift_check $(BLOCK_GDS) --cell rift_tx --rules rules --report $(@D) --op $(sort $(wildcard build/operating/rift_tx/*.raw))

# the routed block: OpenROAD places, straps and routes it, and KLayout
# writes its GDS from the DEF and the cells' GDS
build/block/rift_tx.odb $(BLOCK_DEF) &: block/flow.tcl block/placement.tcl block/rift_tx.v $(LEF)
	@mkdir -p $(@D)
	BLOCK_OUTPUT=$(@D) BLOCK_LEF="build/lef/rift_site.lef $(CELL_LEF)" openroad -no_init -exit block/flow.tcl > $(@D)/flow.log 2>&1 \
		|| { tail -n 20 $(@D)/flow.log; exit 1; }
	grep "^block flow:" $(@D)/flow.log

$(BLOCK_GDS): $(BLOCK_DEF) $(GDS) block/stream.py | $(VENV)/done
	$(RUN) -m block.stream $< --top rift_tx --lef $(LEF) --cells $(GDS) --output $@

# the block's schematic, from its Verilog and the cells' schematics
$(BLOCK_SCHEMATIC): block/rift_tx.v block/schematic.py $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) | $(VENV)/done
	@mkdir -p $(@D)
	$(RUN) -m block.schematic block/rift_tx.v --cells cells --output $@

# a failing supply check leaves no report, so that the next make runs it again
build/block/supply.json: $(BLOCK_GDS) $(BLOCK_VIEWS) | $(VENV)/done
	$(RUN) -m block.supply --def $(BLOCK_DEF) --gds $(BLOCK_GDS) --lef $(CELL_LEF) --report $@.part
	mv $@.part $@

build/block/drop.txt: $(BLOCK_GDS) $(OPERATING) $(BLOCK_VIEWS) block/drop.py rules/block.toml rules/current.toml | $(VENV)/done
	$(RUN) -m block.drop --def $(BLOCK_DEF) --gds $(BLOCK_GDS) --lef $(CELL_LEF) --operating build/operating > $@.part
	mv $@.part $@
	cat $@

# the kit's KLayout deck does not report the wide-line spacing rules between
# two lines that are both wide, so the project's own check judges the row
# cells, every junction of two of them and the block
build/spacing/cells.txt: $(GDS) layout/wide_space.py layout/row.py rules/template.toml | $(VENV)/done
	@mkdir -p $(@D)
	$(RUN) -m layout.wide_space --row $(GDS) | tee $@.part
	mv $@.part $@

build/spacing/rift_tx.txt: $(BLOCK_GDS) layout/wide_space.py | $(VENV)/done
	@mkdir -p $(@D)
	$(RUN) -m layout.wide_space --block $(BLOCK_GDS) | tee $@.part
	mv $@.part $@

# the picture of doc/block.rst, committed with this rule as its generator
picture: $(BLOCK_GDS) | $(VENV)/done
	$(RUN) -m block.picture $(BLOCK_GDS) --output doc/images/rift_tx.png

# copy rebuilt views over the committed ones after a deliberate change
views: $(LEF) $(LIBERTY) $(MODELS)
	cp $(LEF) lef/
	mkdir -p lib verilog
	cp $(LIBERTY) lib/
	cp $(MODELS) verilog/

# a benchmark, not a test: deck (b) against the kit's DRC on each cell, then
# decks (a) and (d) against it on rows of 1 to 64 rift_cmlbuf, each pair
# timed in the same run
bench: $(GDS) $(OPERATING)
	$(RUN) benches/speed.py $(CELLS)
	$(RUN) benches/rows.py

test: $(VENV)/done
	$(RUN) -m pytest -q tests

signoff: all
	signoff run signoff/rift.toml

clean:
	rm -rf build
