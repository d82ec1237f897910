PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
PYTHON ?= python3

CELLS := bias amp cmfb array comparator drive
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQ := build/seq/seq.spice build/seq/seq.vvp

.PHONY: all netlists seq symbols harness run check clean

all: netlists seq

netlists: $(NETLISTS)

# xschem comments out the top .subckt and its continuation lines
build/xschem/%.spice: xschem/%.sch | build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.raw.spice > $@
	rm build/xschem/$*.raw.spice
	grep -q '^\.subckt $* ' $@

build/xschem build/seq:
	mkdir -p $@

seq: $(SEQ)

build/seq/seq.vvp: rtl/seq.sv | build/seq
	iverilog -g2012 -o $@ $<

build/seq/seq.spice: rtl/seq.sv flow/synth.tcl | build/seq
	yosys -q -c flow/synth.tcl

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
	$(PYTHON) benches/make_harness.py > benches/harness.inc

run: all
	signoff sim signoff/julvex.toml sobel --corner tt | grep -E '^(out_mv|ideal_mv|error_mv) ='

check: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/julvex.toml; status=$$?; echo; echo 'signoff/pending:'; cat signoff/pending; exit $$status

clean:
	rm -rf build
