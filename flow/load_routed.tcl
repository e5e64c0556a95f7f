read_liberty $::env(SEQUENCER_LIBERTY)
read_verilog $::env(SEQUENCER_RESULTS)/6_final.v
link_design sequencer
read_sdc $::env(SEQUENCER_RESULTS)/6_final.sdc
read_spef $::env(SEQUENCER_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
