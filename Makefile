# Plumb

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it names the folder that holds the sky130A kit)
endif
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
VENV := .venv
PYTHON := $(VENV)/bin/python
XSCHEM_HOME := $(CURDIR)/build/xschem-home

RECORD := build/records/cdac10.toml
COMPARATOR_RECORD := build/records/sar_comparator.toml
CONFIGURATIONS := cdac10 sar_comparator sar_frontend
FIT_RECORD := records/mim_fit.toml
NFET_FIT := records/nfet_lvt_fit.toml
PFET_FIT := records/pfet_lvt_fit.toml
SIZER := $(addprefix plumb/,bound.py kit.py records.py sizing.py switches.py layout/driver.py layout/magic.py)
BITS := 9 8 7 6 5 4 3 2 1 0
DRIVERS := $(BITS:%=cdac_drv_d%)
CELLS := cdac_unit $(DRIVERS) cdac10_array cdac_sampler cdac10
LEAVES := $(filter-out cdac10,$(CELLS))

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SCHEMATICS := $(CELLS:%=build/xschem/%.sch)

.PHONY: all venv fit fit-short check-fit fit-nfet fit-pfet check-devfit size cells schematics check-layout picture test signoff agree budget crossings trnoise-check clean
.DELETE_ON_ERROR:
.SECONDARY:

all: signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

cells: $(GDS) $(NETLISTS) build/gds/sar_comparator.gds build/netlist/sar_comparator.spice \
	build/gds/sar_kick_cancel.gds build/netlist/sar_kick_cancel.spice build/gds/sar_frontend.gds \
	build/netlist/sar_frontend.spice

schematics: $(SCHEMATICS) build/xschem/sar_comparator.sch build/xschem/sar_kick_cancel.sch build/xschem/sar_frontend.sch

# fit the MIM mismatch coefficient, only when its record is missing
fit: $(FIT_RECORD)

$(FIT_RECORD): | venv
	$(PYTHON) -m plumb fit -o $@

# short fit of fixed size, held to the model's stated term as the full one is
fit-short: | venv
	$(PYTHON) -m plumb fit --samples 3 --pairs 50 -o build/fit/short.toml

# refit the committed pairs of a short fit, with no ngspice run
check-fit: | venv
	$(PYTHON) -m plumb fit --from-table tests/cases/fit/pairs.csv -o build/fit/check.toml

# fit A_VT of the comparator's input devices, only when their records are missing
fit-nfet: $(NFET_FIT)

fit-pfet: $(PFET_FIT)

$(NFET_FIT): | venv
	$(PYTHON) -m plumb fit --device nfet_01v8_lvt -o $@

$(PFET_FIT): | venv
	$(PYTHON) -m plumb fit --device pfet_01v8_lvt -o $@

# refit the committed pairs of short device fits, with no ngspice run
check-devfit: | venv
	$(PYTHON) -m plumb fit --device nfet_01v8_lvt --from-table tests/cases/devfit/nfet_pairs.csv -o build/fit/nfet_check.toml
	$(PYTHON) -m plumb fit --device pfet_01v8_lvt --from-table tests/cases/devfit/pfet_pairs.csv -o build/fit/pfet_check.toml

# size the default configuration; the committed records/cdac10.toml is held to this copy
size: $(RECORD)

$(RECORD) $(RECORD:.toml=.spice) &: $(SIZER) $(FIT_RECORD) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb size -o $@

# size the comparator's input pair on the top plate of that record; records/sar_comparator.toml is held to this copy
$(COMPARATOR_RECORD): $(RECORD) plumb/comparator.py plumb/comparator_size.py plumb/comparator_posts.py benches/noise.sp $(NFET_FIT) $(PFET_FIT) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb size --comparator -o $@

# Magic Tcl from the generators, at the sizes of the record
build/tcl/cdac_unit.tcl: $(RECORD) plumb/cli.py $(wildcard plumb/layout/*.py) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb unit --record $(RECORD) -o $@

build/tcl/cdac10_array.tcl: $(RECORD) plumb/cli.py $(wildcard plumb/layout/*.py) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb array --record $(RECORD) -o $@

build/tcl/cdac10.tcl: $(RECORD) plumb/cli.py $(wildcard plumb/layout/*.py) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb cdac10 --record $(RECORD) -o $@

build/tcl/cdac_sampler.tcl: $(RECORD) plumb/cli.py $(wildcard plumb/layout/*.py) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb sampler --record $(RECORD) -o $@

build/tcl/cdac_drv_d%.tcl: $(RECORD) plumb/cli.py $(wildcard plumb/layout/*.py) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb driver --cell cdac_drv_d$* --record $(RECORD) --bit $* -o $@

build/tcl/sar_comparator.tcl: $(COMPARATOR_RECORD) plumb/cli.py plumb/comparator.py $(wildcard plumb/layout/*.py) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb comparator --record $(COMPARATOR_RECORD) -o $@

# the kickback canceller copies one side of the comparator's input pair
build/tcl/sar_kick_cancel.tcl: $(COMPARATOR_RECORD) plumb/cli.py plumb/comparator.py $(wildcard plumb/layout/*.py) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb kick --record $(COMPARATOR_RECORD) -o $@

build/tcl/sar_frontend.tcl: $(RECORD) $(COMPARATOR_RECORD) plumb/cli.py plumb/comparator.py $(wildcard plumb/layout/*.py) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb frontend --record $(RECORD) --comparator-record $(COMPARATOR_RECORD) -o $@

# GDS from Magic, which refuses a cell with DRC errors or a rejected command
build/gds/%.gds: build/tcl/%.tcl plumb/layout/write_gds.tcl plumb/layout/build_cell.sh
	@mkdir -p $(@D) build/mag
	plumb/layout/build_cell.sh $* $< $@ build/mag/$*.log

# the block places the leaf cells that Magic left in build/mag
build/gds/cdac10.gds: $(LEAVES:%=build/gds/%.gds)

# the front end places the block, the comparator and the canceller from build/mag
build/gds/sar_frontend.gds: build/gds/cdac10.gds build/gds/sar_comparator.gds build/gds/sar_kick_cancel.gds

# schematics from the generator; the committed copies in xschem/ are held to these
build/xschem/cdac_drv_d%.sch: $(RECORD) $(wildcard plumb/*.py plumb/layout/*.py) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb driver-sch --cell cdac_drv_d$* --record $(RECORD) --bit $* -o $@

build/xschem/cdac10_array.sch: $(RECORD) plumb/schematic.py plumb/layout/array.py | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb array-sch --record $(RECORD) -o $@

# the block's schematic brings the symbols of its subcells
build/xschem/cdac10.sch: $(RECORD) plumb/schematic.py $(LEAVES:%=build/xschem/%.sch) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb cdac10-sch --record $(RECORD) -o $@

build/xschem/cdac_sampler.sch: $(RECORD) plumb/schematic.py plumb/layout/sampler.py | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb sampler-sch --record $(RECORD) -o $@

# the comparator's symbol is written beside its schematic
build/xschem/sar_comparator.sch: $(COMPARATOR_RECORD) plumb/schematic.py plumb/comparator.py plumb/layout/comparator.py | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb comparator-sch --record $(COMPARATOR_RECORD) -o $@

# the canceller's symbol is written beside its schematic
build/xschem/sar_kick_cancel.sch: $(COMPARATOR_RECORD) plumb/schematic.py plumb/comparator.py \
		$(addprefix plumb/layout/,kick.py comparator.py driver.py) | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb kick-sch --record $(COMPARATOR_RECORD) -o $@

# the front end's schematic brings the symbols of the block, the comparator and the canceller
build/xschem/sar_frontend.sch: $(RECORD) plumb/schematic.py build/xschem/cdac10.sch build/xschem/sar_comparator.sch \
		build/xschem/sar_kick_cancel.sch | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb frontend-sch --record $(RECORD) -o $@

build/xschem/cdac_unit.sch: $(RECORD) plumb/schematic.py | venv
	@mkdir -p $(@D)
	$(PYTHON) -m plumb unit-sch --record $(RECORD) -o $@

# SPICE netlists from xschem, run in the schematic's folder, where it looks for the block's symbols
build/netlist/%.spice: build/xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	cd $(<D) && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory' -o $(CURDIR)/build/netlist $(<F)
	grep -q '^.subckt $* ' $@

# own layout checks of the array: dummy rings, centroids and TOP over foreign met3
check-layout: build/gds/cdac10_array.gds build/gds/cdac10.gds build/gds/sar_frontend.gds | venv
	$(PYTHON) -m plumb.layout.checks build/gds/cdac10_array.gds --cell cdac10_array --bits 10
	$(PYTHON) -m plumb.layout.checks build/gds/cdac10.gds --cell cdac10 --bits 10 --inside cdac10_array
	$(PYTHON) -m plumb.layout.checks build/gds/sar_frontend.gds --cell sar_frontend --bits 10 --inside cdac10_array

# placement picture of the array for doc/cells.md, coloured by bit, and the comparator's drawing
picture: build/gds/cdac10_array.gds doc/sar_comparator.png | venv
	$(PYTHON) -m plumb.layout.picture $< --cell cdac10_array -o doc/cdac10_array.png

doc/sar_comparator.png: build/gds/sar_comparator.gds plumb/layout/comparator.py | venv
	$(PYTHON) -m plumb.layout.comparator $< --cell sar_comparator -o $@

# the extracted comparator for the hand checks of its decision time
build/extracted/sar_comparator.spice: build/gds/sar_comparator.gds build/netlist/sar_comparator.spice | venv
	. $(VENV)/bin/activate && signoff extract signoff/sar_comparator.toml sar_comparator

test: cells build/extracted/sar_comparator.spice | venv
	$(PYTHON) -m pytest -v tests

# Sign off every configuration, and fail when any fails. The weights of earlier runs are cleared
# first, because plumb agree reads those of this one.
signoff: cells | venv
	rm -rf build/weights
	. $(VENV)/bin/activate && status=0 && \
	for config in $(CONFIGURATIONS); do signoff run signoff/$$config.toml || status=1; done && exit $$status

# compare the bound's predicted sigmas with the Monte Carlo of the last signoff run
# the crossings outside CI, once per release, into doc/crossings.md
crossings: cells | venv
	. $(VENV)/bin/activate && $(PYTHON) -m plumb.crossings -o doc/crossings.md

# the error budget from the figures of the last signoff run
budget: | venv
	$(PYTHON) -m plumb budget

# the record's trnoise source against trrandom at tt, outside CI
trnoise-check: build/extracted/sar_comparator.spice | venv
	$(PYTHON) -m plumb.trnoise_check

agree: | venv
	$(PYTHON) -m plumb agree
	$(PYTHON) -m plumb agree --comparator

clean:
	rm -rf build
