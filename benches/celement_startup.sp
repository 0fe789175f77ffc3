* ------------------------------------------------------------------------------
* celement_startup.sp  C-elements settle at Q = 0 as the supply comes up
* ------------------------------------------------------------------------------
.title celement_startup zolp_c2_1 zolp_c2_2 zolp_ac2_1 zolp_c2s_1 zolp_c2s_2

* Supply ramps from 0 V, as a hot plug and as a slow regulator
.param fast = 10n
.param slow = 100u
.param hold = 1u
.param stop = {slow + hold}

vfast vfast 0 pwl(0 0 {fast} {vdd})
vslow vslow 0 pwl(0 0 {slow} {vdd})

* Inputs at 0, PC on the supply as RESET holds D(N+1) from t = 0, S at 0,
* the worse case for the set cells
xc2f  0 0 qc2f vfast 0 zolp_c2_1
xc2s  0 0 qc2s vslow 0 zolp_c2_1
xac2f 0 0 vfast 0 qac2f vfast 0 zolp_ac2_1
xac2s 0 0 vslow 0 qac2s vslow 0 zolp_ac2_1
xc2sf 0 0 0 qc2sf vfast 0 zolp_c2s_1
xc2ss 0 0 0 qc2ss vslow 0 zolp_c2s_1
xw2f  0 0 qw2f vfast 0 zolp_c2_2
xw2s  0 0 qw2s vslow 0 zolp_c2_2
xw2sf 0 0 0 qw2sf vfast 0 zolp_c2s_2
xw2ss 0 0 0 qw2ss vslow 0 zolp_c2s_2

* Loads, 10 fF as in the other benches
cc2f  qc2f  0 10f
cc2s  qc2s  0 10f
cac2f qac2f 0 10f
cac2s qac2s 0 10f
cc2sf qc2sf 0 10f
cc2ss qc2ss 0 10f
cw2f  qw2f  0 10f
cw2s  qw2s  0 10f
cw2sf qw2sf 0 10f
cw2ss qw2ss 0 10f

.tran 10n {stop}

* Q at the end, in V
.meas tran c2_fast_v  find v(qc2f)  at={stop}
.meas tran c2_slow_v  find v(qc2s)  at={stop}
.meas tran ac2_fast_v find v(qac2f) at={stop}
.meas tran ac2_slow_v find v(qac2s) at={stop}
.meas tran c2s_fast_v find v(qc2sf) at={stop}
.meas tran c2s_slow_v find v(qc2ss) at={stop}
.meas tran c2w_fast_v  find v(qw2f)  at={stop}
.meas tran c2w_slow_v  find v(qw2s)  at={stop}
.meas tran c2sw_fast_v find v(qw2sf) at={stop}
.meas tran c2sw_slow_v find v(qw2ss) at={stop}

* Figures, Q over VDD at the worse ramp. Take Q's distance from VSS, so that
* a Q just below 0 V never meets the bound only by being negative.
.meas tran c2_q_over_vdd  param='max(abs(c2_fast_v), abs(c2_slow_v)) / vdd'
.meas tran ac2_q_over_vdd param='max(abs(ac2_fast_v), abs(ac2_slow_v)) / vdd'
.meas tran c2s_q_over_vdd param='max(abs(c2s_fast_v), abs(c2s_slow_v)) / vdd'
.meas tran c2_2_q_over_vdd  param='max(abs(c2w_fast_v), abs(c2w_slow_v)) / vdd'
.meas tran c2s_2_q_over_vdd param='max(abs(c2sw_fast_v), abs(c2sw_slow_v)) / vdd'
.end
