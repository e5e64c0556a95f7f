# PH1 to each drive of the stage, both edges, at one corner without derate, and the load on PH1
source [file join [file dirname [info script]] load_routed.tcl]

report_parasitic_annotation
report_checks -to [get_ports {test tup[*] tdn[*]}] -path_delay max -group_path_count 100 \
    -endpoint_path_count 2 -fields slew -digits 4
report_net -digits 4 ph1
