read_db $::env(SEQUENCER_RESULTS)/6_final.odb
check_antennas -verbose
