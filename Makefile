PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3

.PHONY: all rtl sizing test clean main

all: rtl sizing

rtl: build/rtl/seq_cells.sp

build/rtl/synth.ys: rtl/synth.ys
	mkdir -p build/rtl
	sed 's#{LIB}#$(LIBERTY)#g' $< > $@

build/rtl/seq.json: rtl/seq.sv build/rtl/synth.ys
	TMPDIR=/tmp yosys -q -s build/rtl/synth.ys -l build/rtl/synth.log

build/rtl/seq_cells.sp: build/rtl/seq.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $(STDCELL)/spice/sg13g2_stdcell.spice build/rtl/seq.sp
	printf '.include %s\n.include %s\n' $(STDCELL)/spice/sg13g2_stdcell.spice $(CURDIR)/build/rtl/seq.sp > $@

sizing:
	for corner in tt slow_cold fast_hot; do $(PYTHON) sizing/gmid.py $$corner || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build sizing/tables

main: rtl
	signoff sim signoff/silretinabias.toml wake --corner tt
