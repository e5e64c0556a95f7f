XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CORNER ?= tt_1p20V_27C
BENCH ?= convert

CORNERS := tt_1p20V_27C,ss_1p08V_m40C,ss_1p08V_85C,ff_1p32V_m40C,ff_1p32V_85C
CROSSINGS := ff_1p08V_85C,ss_1p32V_m40C,ss_bcs_1p08V_m40C,ff_wcs_1p32V_85C
JOBS ?= 2
SAMPLES ?= 10

.PHONY: all setup layout netlist test sim signoff clean random-corners crossings mismatch-extremes ramp \
	sequencer-timing datasheet model-records model-mismatch testmode-layout-change \
	subadc-neighbours

all: netlist

setup:
	python3 -m pip install -q -r requirements.txt

layout: build/layout/array.gds build/layout/array_units.spice

# an error stops the script before its quit and magic then waits on stdin, so stdin is closed
# and the outputs are checked
build/layout/array.gds: layout/array.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/array_magic.spice build/layout/array_units.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ && test -s build/layout/array_magic.spice

# the unit instance names that the noise and testmode decks probe, from the drawn array
build/layout/array_units.spice: build/layout/array.gds scripts/array_units.py emmer/array_netlist.py
	PYTHONPATH=. python3 scripts/array_units.py build/layout/array_magic.spice $@

netlist: layout $(NETLISTS) build/rtl/sequencer.vvp build/rtl/aperture_search.vvp

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/cells -N $*.spice $<
	@test -s $@

# the testmode bench runs the sequencer in ngspice through d_cosim, which loads this image
build/rtl/sequencer.vvp: rtl/sequencer.sv benches/testmode_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s testmode_sequencer -o $@ $^

# the aperture bench's search, also through d_cosim
build/rtl/aperture_search.vvp: benches/aperture_search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

test: setup netlist
	python3 -m pytest -q tests

sim: setup netlist
	signoff sim signoff/stage.toml $(BENCH) --corner $(CORNER)

signoff: setup netlist
	signoff run signoff/array.toml
	signoff run signoff/stage.toml

random-corners: setup netlist
	signoff sim signoff/stage.toml random --corner $(CORNERS) -j $(JOBS) --out build/sweeps/random

crossings: setup netlist
	signoff sim sweeps/records.toml switches clocks stability startup --samples 0 \
		--corner $(CROSSINGS) -j $(JOBS) --out build/sweeps/crossings
	signoff sim sweeps/records.toml subadc --samples 0 --corner $(CROSSINGS) \
		--at cm_low=0.57 --at cm_high=0.63 -j $(JOBS) --out build/sweeps/crossings_subadc

ramp: setup netlist
	signoff sim sweeps/records.toml ramp --corner $(CORNERS) -j $(JOBS) --out build/sweeps/ramp

# the sub-ADC deck of CI and the one among the clock generator and the unit logic, without mismatch
# at the five corners, their thresholds side by side
subadc-neighbours: setup netlist
	signoff sim sweeps/records.toml subadc subadc_neighbours --samples 0 --corner $(CORNERS) \
		--at cm_low=0.57 --at cm_high=0.63 -j $(JOBS) --out build/sweeps/subadc_neighbours
	python3 -m emmer.subadc_compare build/sweeps/subadc_neighbours/spec

mismatch-extremes: setup netlist
	signoff sim signoff/stage.toml testmode --corner ss_1p08V_m40C,ff_1p32V_85C \
		-j $(JOBS) --out build/sweeps/mismatch
	signoff sim sweeps/records.toml array -j $(JOBS) --out build/sweeps/mismatch_array

# the datasheet's curves and table from the last sign-off run of the stage; RUN names that run in
# the generated table
datasheet: setup layout
	PYTHONPATH=. python3 scripts/datasheet_plots.py build/signoff/stage --out doc
	python3 scripts/datasheet_table.py build/signoff/stage/spec/values.csv --run "$(RUN)"
	$(PYTHON_EXE) layout/array_png.py build/layout/array.gds doc/array_layout.png

# the stock flow in build/flow, then the drive timing that the test-mode bench includes
sequencer-timing: netlist
	bash flow/run.sh benches/sequencer_timing.spice

# the model bench at the five corners, then a 2^16-point spectrum and the linearity of every code
# at 1024 ramp points an LSB from each corner's parameters
model-records: setup netlist
	signoff sim signoff/stage.toml model --corner $(CORNERS) -j $(JOBS) --out build/sweeps/model
	python3 -m emmer.converter build/sweeps/model --points 65536 --points-per-lsb 1024

# the model bench over fixed-seed mismatch samples at the typical corner; each block deck draws its
# own mismatch, so only the model's own figures of each sample are records
model-mismatch: setup netlist
	signoff sim signoff/stage.toml model --corner tt_1p20V_27C --samples $(SAMPLES) -j $(JOBS) \
		--out build/sweeps/model_mismatch
	python3 -m emmer.converter build/sweeps/model_mismatch --points 65536 --points-per-lsb 1024

# test mode at tt on a copy whose unit 3 strip is widened, against the same samples of this tree
LAYOUT_CHANGE = build/layout_change
testmode-layout-change: netlist
	signoff sim signoff/stage.toml testmode --corner tt_1p20V_27C --samples $(SAMPLES) -j $(JOBS) \
		--out build/sweeps/testmode_base
	rm -rf $(LAYOUT_CHANGE) && mkdir -p $(LAYOUT_CHANGE)
	git ls-files -z | xargs -0 cp --parents -t $(LAYOUT_CHANGE)
	cd $(LAYOUT_CHANGE) && patch -p1 < tests/cases/unit3_strip_widened.patch && $(MAKE) netlist && \
		signoff sim signoff/stage.toml testmode --corner tt_1p20V_27C --samples $(SAMPLES) -j $(JOBS) \
		--out build/sweeps/testmode_changed

clean:
	rm -rf build
