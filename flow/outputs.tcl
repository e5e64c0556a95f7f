# PH1 to each drive of the stage, both edges, at one corner without derate, and the load on PH1
read_liberty $::env(SEQUENCER_LIBERTY)
read_verilog $::env(SEQUENCER_RESULTS)/6_final.v
link_design sequencer
read_sdc $::env(SEQUENCER_RESULTS)/6_final.sdc
read_spef $::env(SEQUENCER_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_parasitic_annotation
report_checks -to [get_ports {test tup[*] tdn[*]}] -path_delay max -group_path_count 100 \
    -endpoint_path_count 2 -fields slew -digits 4
report_net -digits 4 ph1
