current_design sequencer

# stage_load_pf, test_load_pf and tester_load_pf are set ahead of this file by the run script

create_clock -name ph1 -period 100 -waveform {0 50} [get_ports ph1]
set_clock_uncertainty 0.25 [get_clocks ph1]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports ph1]

# tester on run and rst_n, launched from its own PH1 flip-flops
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {run rst_n}]
set_input_delay -max 20 -clock ph1 [get_ports {run rst_n}]
set_input_delay -min 2 -clock ph1 [get_ports {run rst_n}]

# unit logic: the drives settle within ph1, 5 ns ahead of the earliest rise of ph2 at 50 ns,
# and hold until PH1 rises
set drives [get_ports {test tup[*] tdn[*]}]
set_output_delay -max 55 -clock ph1 $drives
set_output_delay -min 0 -clock ph1 $drives
set_load $stage_load_pf [get_ports {tup[*] tdn[*]}]
set_load $test_load_pf [get_ports test]

# tester reads the result on the next rise of PH1
set results [get_ports {reading[*] valid done}]
set_output_delay -max 20 -clock ph1 $results
set_output_delay -min 0 -clock ph1 $results
set_load $tester_load_pf $results
