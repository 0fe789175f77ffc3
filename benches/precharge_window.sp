* ------------------------------------------------------------------------------
* precharge_window.sp  LP3/1 precharge window of zolp_dand2la_1
* ------------------------------------------------------------------------------
.title precharge_window zolp_dand2la_1

* Supply, reset until 0.5 ns
vvdd vdd 0 {vdd}
vreset reset 0 pwl(0 {vdd} 0.5n {vdd} 0.7n 0)
xresetb reset resetb vdd 0 zolp_inv_1

* D(N+1) from a detector root whose inputs rise at 6 ns, and D(N+2) one
* evaluation of a twin later, that twin precharged until 4 ns
vroot root 0 pwl(0 0 6n 0 6.2n {vdd})
xroot root root reset d1 vdd 0 zolp_c2s_2
vpc2 pc2 0 pwl(0 {vdd} 4n {vdd} 4.2n 0)
xnext2 0 d1 0 d1 pc2 vdd nc0 d2 vdd 0 zolp_dand2la_1

* Stage N's controls: PC(N) = D(N+1), EVALB(N) = NAND(D(N+2) delayed,
* D(N+2), RESETB)
xdelay d2 late vdd 0 zolp_dly4_1
xnand late d2 resetb evalb vdd 0 zolp_nand3_1

* Stage N, evaluated with A1 = B1 = 1, then back at the spacer before D(N+1)
va1 a1 0 pwl(0 0 1n 0 1.2n {vdd} 3n {vdd} 3.2n 0)
xstage 0 a1 0 a1 d1 evalb z0 z1 vdd 0 zolp_dand2la_1

* Stage N's other three gates and stage N-1's EVALB cells, on D(N+1)
xgate1 0 0 0 0 d1 evalb g1f g1t vdd 0 zolp_dand2la_1
xgate2 0 0 0 0 d1 evalb g2f g2t vdd 0 zolp_dand2la_1
xgate3 0 0 0 0 d1 evalb g3f g3t vdd 0 zolp_dand2la_1
xdelayp d1 late_prev vdd 0 zolp_dly4_1
xnandp late_prev d1 resetb evalb_prev vdd 0 zolp_nand3_1

* The same stage with its precharge left to finish, EVALB held high
xfree 0 a1 0 a1 d1 vdd z0_free z1_free vdd 0 zolp_dand2la_1

* Wire allowance of 10 fF on PC(N) and on EVALB(N), until the routed block
* gives real wires, and the gate outputs' loads
cpc d1 0 10f
cev evalb 0 10f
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
