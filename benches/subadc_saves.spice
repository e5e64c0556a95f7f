.save v(lat) v(vdd) v(dvdd) v(vrefp_ladder) v(vrefn_ladder) i(vsrefpl)
.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
.save v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14)
.save v(xsubadc.t3) v(xsubadc.t5) v(xsubadc.t7) v(xsubadc.t9) v(xsubadc.t11) v(xsubadc.t13) v(xsubadc.t15)
.save v(xsubadc.t17) v(xsubadc.t19) v(xsubadc.t21) v(xsubadc.t23) v(xsubadc.t25) v(xsubadc.t27) v(xsubadc.t29)
