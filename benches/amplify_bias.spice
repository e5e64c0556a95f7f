* bias: five clocked cycles and most of a sixth amplify phase from the settled start, at the
* conversion decks' tolerance, since it only sets the held values that the operating point then
* refines
option reltol=1e-3
tran 0.1n 590n 0 1n
meas tran hold_sump_tran find v(sump) at=586n
meas tran hold_sumn_tran find v(sumn) at=586n
meas tran hold_cmfb_tran find v(cmfb_x) at=586n

* the operating point starts afresh in ph2 with the transient's held values: from the
* transient's last state ngspice found one at ss and ff cold with the clock generator out of its
* amplify state
alterparam hold_sump = $&hold_sump_tran
alterparam hold_sumn = $&hold_sumn_tran
alterparam hold_cmfb = $&hold_cmfb_tran
alterparam hold_ohm = 1
alterparam clock_dc = 0
alterparam start_dc = 0
reset
option reltol=1e-4
op
