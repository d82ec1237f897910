PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
PYTHON ?= python3

CELLS := bias amp cmfb array comparator drive
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQ := build/seq/seq.spice build/seq/seq_cells.spice build/seq/seq.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists schematics seq symbols harness phases layout extracted plot plots records run crossings flow check clean

all: netlists seq layout extracted

netlists: $(NETLISTS) build/xschem/core.spice

# the drawn core's schematic: its three blocks and the level above them
build/xschem/core.spice: build/xschem/amp.spice build/xschem/cmfb.spice build/xschem/array.spice spice/core.spice
	cat $^ > $@

# xschem comments out the top .subckt and its continuation lines
build/xschem/%.spice: xschem/%.sch | build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.raw.spice > $@
	rm build/xschem/$*.raw.spice
	grep -q '^\.subckt $* ' $@

# drive and array are drawn from their device tables
GENERATED := drive array

schematics:
	for cell in $(GENERATED); do $(PYTHON) xschem/gen/$$cell.py xschem/$$cell.sch || exit 1; done

build/xschem build/seq build/layout:
	mkdir -p $@

seq: $(SEQ)

build/seq/seq.vvp: rtl/seq.sv | build/seq
	iverilog -g2012 -o $@ $<

build/seq/seq.spice: rtl/seq.sv flow/synth.tcl | build/seq
	yosys -q -c flow/synth.tcl

# the cells under another name, for a bench that runs them beside the co-simulated macro
build/seq/seq_cells.spice: build/seq/seq.spice
	sed -e 's/^\.subckt seq /.subckt seq_cells /' -e 's/^\.ends seq$$/.ends seq_cells/' $< > $@

$(HOME)/.xschem:
	mkdir -p $@

# make_symbol leaves an existing symbol as it is, so the old one is removed first
SYMBOLS ?= $(CELLS)

symbols: | $(HOME)/.xschem
	for cell in $(SYMBOLS); do \
	  rm -f xschem/$$cell.sym; \
	  (cd xschem && $(XSCHEM) --command 'xschem make_symbol' $$cell.sch) || exit 1; \
	  sed -i '1s|^v {\(.*\)}$$|v {\1\nmade from '$$cell'.sch by make symbols (xschem make_symbol)\n}|' xschem/$$cell.sym; \
	done
	rm -rf xschem/simulations

harness:
	$(PYTHON) benches/make_harness.py pins > benches/pins.inc
	$(PYTHON) benches/make_harness.py > benches/harness.inc

phases:
	$(PYTHON) benches/make_core_phases.py > benches/core_phases.inc

# the core, drawn by one Magic script; Magic writes rppd without its EXTBlock marker, which the
# second step adds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/core.gds

build/layout/core.gds: $(wildcard layout/*.tcl) layout/extblock.py | build/layout
	rm -f build/layout/*.gds
	for cell in core amp cmfb array; do \
	  (cd build/layout && CELL=$$cell $(MAGIC) $(CURDIR)/layout/core.tcl > $$cell.log 2>&1 < /dev/null); \
	  if grep '^Error' build/layout/$$cell.log || [ ! -s build/layout/$$cell.gds ]; then exit 1; fi; \
	  $(PYTHON) layout/extblock.py build/layout/$$cell.gds || exit 1; \
	done

# the extractions of the core and of its blocks alone by the sign-off tool, with the fingers of
# each device merged into one instance, which the benches simulate
DRAWN := core amp cmfb array

extracted: $(DRAWN:%=build/extracted/%_merged.spice)

build/extracted/%_merged.spice: build/layout/core.gds build/xschem/core.spice layout/merge_fingers.py
	signoff extract signoff/core.toml $* -D core_netlist=
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# the committed picture of the layout in the datasheet
plot: build/layout/core.gds
	$(PYTHON) layout/plot.py build/layout/core.gds doc/layout.png 900

# the datasheet's curves, from the folders of the last run of every configuration (make check)
plots:
	$(PYTHON) -m model.plots build/signoff doc

# the model's transfer over the whole input range and every weight code at each corner, outside
# CI; the report is written, failures too, before the target fails on them
records: all
	signoff sim signoff/julvex.toml model
	$(PYTHON) -m model.records build/signoff/julvex.sim.model/spec/model doc/records.md

# one kernel of the Sobel bench, the positive edge
run: all
	signoff sim signoff/julvex.toml sobel --corner tt --at nk=1

# block benches at the crossings of the ranges, outside CI
crossings: all
	signoff run benches/crossings.toml

# seq through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	sh benches/flow.sh

check: all
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo 'signoff/pending:'; cat signoff/pending; exit $$status

clean:
	rm -rf build
