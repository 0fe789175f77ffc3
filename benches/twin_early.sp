* ------------------------------------------------------------------------------
* twin_early.sp  zolp_dand2la_1 early evaluation against the PC path
* ------------------------------------------------------------------------------
.title twin_early zolp_dand2la_1

* Supply
vvdd vdd 0 {vdd}

* Late path: EVALB high, PC falls with A1 and B1 already high
xlate a0 a1 b0 b1 pc_late vdd z0_late z1_late vdd 0 zolp_dand2la_1

* Early path: PC high, EVALB falls with A1 and B1 already high
xearly a0 a1 b0 b1 vdd evalb z0_early z1_early vdd 0 zolp_dand2la_1

* Operands arrive during precharge, controls fall at 6 ns with 200 ps ramps
va1 a1 0 pwl(0 0 2n 0 2.2n {vdd})
vb1 b1 0 pwl(0 0 2n 0 2.2n {vdd})
va0 a0 0 0
vb0 b0 0 0
vpc pc_late 0 pwl(0 {vdd} 6n {vdd} 6.2n 0)
vev evalb 0 pwl(0 {vdd} 6n {vdd} 6.2n 0)

* Loads of one OR2 input and one next-stage gate input
cz0l z0_late 0 10f
cz1l z1_late 0 10f
cz0e z0_early 0 10f
cz1e z1_early 0 10f

.tran 2p 10n

* Figures
.meas tran late trig v(pc_late) val='vdd/2' fall=1 targ v(z1_late) val='vdd/2' rise=1
.meas tran early trig v(evalb) val='vdd/2' fall=1 targ v(z1_early) val='vdd/2' rise=1
.meas tran late_ps param='late * 1e12'
.meas tran early_ps param='early * 1e12'
.meas tran early_over_late param='early / late'
.end
