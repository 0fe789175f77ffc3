* ------------------------------------------------------------------------------
* precharge_window.sp  LP3/1 precharge window of zolp_dand2la_1, a budget
* ------------------------------------------------------------------------------
.title precharge_window zolp_dand2la_1

* Supply
vvdd vdd 0 {vdd}

* Reset until 0.5 ns, then D(N+1) rises at 6 ns and D(N+2) follows one
* evaluation of a twin later, that twin precharged until 4 ns
vreset reset 0 pwl(0 {vdd} 0.5n {vdd} 0.7n 0)
vd1 d1 0 pwl(0 0 6n 0 6.2n {vdd})
vpc2 pc2 0 pwl(0 {vdd} 4n {vdd} 4.2n 0)
xnext2 0 d1 0 d1 pc2 vdd nc0 d2 vdd 0 zolp_dand2la_1

* Stage N control: PC from the reset OR2, EVALB from one inverter
xor d1 reset pc vdd 0 zolp_or2_1
xinv d2 evalb vdd 0 zolp_inv_1

* Stage N, evaluated with A1 = B1 = 1, then back at the spacer before D(N+1)
va1 a1 0 pwl(0 0 1n 0 1.2n {vdd} 3n {vdd} 3.2n 0)
xstage 0 a1 0 a1 pc evalb z0 z1 vdd 0 zolp_dand2la_1

* The same stage with its precharge left to finish, EVALB held high
xfree 0 a1 0 a1 pc vdd z0_free z1_free vdd 0 zolp_dand2la_1

* Loads: PC and EVALB each drive four gates of a 4-bit stage
cpc pc 0 10f
cev evalb 0 15f
cz0 z0 0 10f
cz1 z1 0 10f
cz0f z0_free 0 10f
cz1f z1_free 0 10f

.tran 2p 12n

* Figures
.meas tran x1_before find v(xstage.x1) at=5.9n
.meas tran t_x90 when v(xfree.x1)='0.9 * vdd' rise=1 td=6n
.meas tran t_evalb when v(evalb)='vdd / 2' fall=1 td=6n
.meas tran window_ps param='(t_evalb - t_x90) * 1e12'
.meas tran x1_peak_over_vdd max par('v(xstage.x1) / vdd') from=6n to=12n
.meas tran z1_end_over_vdd find par('v(z1) / vdd') at=12n
.end
