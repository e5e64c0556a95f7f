#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
flow="$root/flow"
library="$FLOW_HOME/platforms/ihp-sg13g2/lib"
work=${SIGNOFF_DIR:-$root/build/flow}
timing_include=${1:-}
mkdir -p "$work"
cd "$work"

run_logged() {
    local log=$1
    shift
    if ! "$@" > "$log" 2>&1; then
        tail -n 40 "$log" >&2
        echo "flow: $* failed, see $work/$log" >&2
        return 1
    fi
}

# the stage's pin loads at typical, with signoff's models or else the kit's tt_1p20V_27C
if [ -n "${SIGNOFF_HEADER:-}" ]; then
    cp "$SIGNOFF_HEADER" models.spice
else
    models="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
    printf '%s\n' ".lib $models/cornerMOSlv.lib mos_tt" ".lib $models/cornerCAP.lib cap_typ" \
        ".temp 27" ".param dvdd=1.2" > models.spice
fi
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
export PDK=ihp-sg13g2
run_logged pin_load.log ngspice -b "$flow/pin_load.sp"
python3 "$flow/flow_report.py" constraints --pin-load pin_load.log \
    --pad-liberty "$library/sg13g2_io_typ_1p2V_3p3V_25C.lib" --template "$flow/constraint.sdc" > sequencer.sdc

# stock flow, outside its own tree
run_logged flow.log make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" \
    SEQUENCER_SDC="$work/sequencer.sdc" WORK_HOME="$work" NUM_CORES=2
export SEQUENCER_RESULTS="$work/results/ihp-sg13g2/sequencer/base"
run_logged antenna.log openroad -no_init -no_splash -exit "$flow/antenna.tcl"

# each Liberty corner on its own
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    SEQUENCER_LIBERTY="$library/sg13g2_stdcell_$corner.lib" \
        run_logged "sta_$corner.log" sta -no_init -no_splash -exit "$flow/sta.tcl"
done
python3 "$flow/flow_report.py" figures --drc reports/ihp-sg13g2/sequencer/base/5_route_drc.rpt \
    --antenna antenna.log sta_slow_1p08V_125C.log sta_fast_1p32V_m40C.log

# drive timing for the test-mode bench
if [ -n "$timing_include" ]; then
    SEQUENCER_LIBERTY="$library/sg13g2_stdcell_typ_1p20V_25C.lib" \
        run_logged outputs_typ.log sta -no_init -no_splash -exit "$flow/outputs.tcl"
    python3 "$flow/flow_report.py" timing --report outputs_typ.log \
        --liberty "$library/sg13g2_stdcell_typ_1p20V_25C.lib" --corner sg13g2_stdcell_typ_1p20V_25C \
        --generator "make sequencer-timing" --output "$root/$timing_include"
fi

times >&2
