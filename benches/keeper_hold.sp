* ------------------------------------------------------------------------------
* keeper_hold.sp  zolp_dand2_1 holds Z1 through the longest stall
* ------------------------------------------------------------------------------
.title keeper_hold zolp_dand2_1

* Stall, over three times the longest FIFO run at ss (about 300 ns)
.param stall = 1u
.param start = 20n

* Supply and device
vvdd vdd 0 {vdd}
xdut a0 a1 b0 b1 pc z0 z1 vdd 0 zolp_dand2_1

* Precharge, then evaluate the true rail and return B1 to the spacer with PC low
vpc pc 0 pwl(0 {vdd} 4n {vdd} 4.2n 0)
va1 a1 0 pwl(0 0 6n 0 6.2n {vdd})
vb1 b1 0 pwl(0 0 6n 0 6.2n {vdd} {start} {vdd} {start + 0.2n} 0)
va0 a0 0 0
vb0 b0 0 0

* Loads of one OR2 input and one next-stage gate input
cz0 z0 0 10f
cz1 z1 0 10f

.tran 0.1n {start + stall}

* Figures
.meas tran z1_evaluated find v(z1) at={start}
.meas tran z1_end find v(z1) at={start + stall}
.meas tran z1_over_vdd param='z1_end / vdd'
.end
