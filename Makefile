XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CORNER ?= tt_1p20V_27C
BENCH ?= convert

.PHONY: all setup layout netlist test sim signoff clean

all: netlist

setup:
	python3 -m pip install -q -r requirements.txt

layout: build/layout/array.gds

# an error stops the script before its quit and magic then waits on stdin, so stdin is closed
# and the outputs are checked
build/layout/array.gds: layout/array.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/array_magic.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ && test -s build/layout/array_magic.spice

netlist: layout $(NETLISTS)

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
