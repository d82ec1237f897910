PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
PYTHON ?= python3

CELLS := bias amp cmfb array comparator drive
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQ := build/seq/seq.spice build/seq/seq_cells.spice build/seq/seq.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists schematics seq symbols harness run crossings check clean

all: netlists seq

netlists: $(NETLISTS)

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

build/xschem build/seq:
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

# one kernel of the Sobel bench, the positive edge
run: all
	signoff sim signoff/julvex.toml sobel --corner tt --at nk=1

# block benches at the crossings of the ranges, outside CI
crossings: all
	signoff run benches/crossings.toml

check: all
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo 'signoff/pending:'; cat signoff/pending; exit $$status

clean:
	rm -rf build
