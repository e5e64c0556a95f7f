XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CORNER ?= tt_1p20V_27C
BENCH ?= convert

.PHONY: all setup netlist test sim signoff clean

all: netlist

setup:
	python3 -m pip install -q -r requirements.txt

netlist: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/cells -N $*.spice $<
	@test -s $@

test: setup netlist
	python3 -m pytest -q tests

sim: setup netlist
	signoff sim signoff/stage.toml $(BENCH) --corner $(CORNER)

signoff: setup netlist
	signoff run signoff/stage.toml

clean:
	rm -rf build
