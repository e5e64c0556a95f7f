* provisional: typical figures for a small standard cell, until the routed sequencer's timing replaces them
.param seq_rise_delay=0.35e-9 seq_fall_delay=0.35e-9 seq_rise_time=0.12e-9 seq_fall_time=0.12e-9
