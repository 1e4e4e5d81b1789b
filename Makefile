PYTHON ?= python3
CORNERS := tt slow_cold fast_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all idle gmid sizing rtl logic sim trim corners flow test pytest signoff core extract picture model datasheet clean

all: gmid rtl idle core

idle: build/bench/outstage_x63.spice

build/bench/outstage_x63.spice: circuit/outstage.spice bogstripshaper/idle.py
	$(PYTHON) -m bogstripshaper.idle

gmid: build/gmid/nfet_tt.csv

build/gmid/nfet_tt.csv: bogstripshaper/gmid.py bogstripshaper/kit.py
	$(PYTHON) -m bogstripshaper.gmid

sizing: gmid
	$(PYTHON) -m bogstripshaper.sizing

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s sequencer_cosim rtl/sequencer_cosim.sv rtl/sequencer.sv

logic:
	$(PYTHON) benches/logic.py

sim: all
	signoff sim signoff/channel.toml sim --corner tt

trim: all
	$(PYTHON) -m bogstripshaper.trimtable

corners: all
	$(PYTHON) -m bogstripshaper.corners

flow:
	$(PYTHON) -m bogstripshaper.flow

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

core: build/layout/shaper.gds

build/layout/shaper.gds: layout/shaper.py circuit/shaper.spice
	$(PYTHON) layout/shaper.py

extract: core
	signoff extract signoff/shaper.toml shaper

picture: core
	$(PYTHON) layout/picture.py build/layout/shaper.gds doc/shaper_layout.png

model: all extract
	rm -f build/model/revision
	revision=$$(git describe --always --dirty) && $(PYTHON) -m bogstripshaper.model records --corner tt && echo $$revision > build/model/revision

datasheet: all model
	$(PYTHON) -m bogstripshaper.datasheet write

clean:
	rm -rf build
