* ------------------------------------------------------------------------------
* t_eval.sp  Evaluate delay of one extracted domino rail
* ------------------------------------------------------------------------------
.title t_eval ${cell} at ${corner}

* Models and cell
.lib ${models} ${section}
.include ${netlist}
.temp ${temp}
.param vdd   = ${vdd}
.param ramp  = 100p
.param cload = 10f

* Supplies
vvdd  vdd 0 {vdd}
vvss  vss 0 0

* Precharge until 2 ns, then evaluate; A1 is tied high as in the FIFO
vphi  phi 0 pwl(0 0 2n 0 {2n + ramp} {vdd})
va1   a1  0 {vdd}
vb1   b1  0 pwl(0 0 4n 0 {4n + ramp} {vdd})

* Rail under test
xdut  phi a1 b1 z vdd vss ${cell}
cload z   0 {cload}

.control
set num_threads=1
tran 1p 8n 0 2p

* T_EVAL, B1 rising through 50 % to Z rising through 50 %
meas tran t_eval trig v(b1) val=${half} rise=1 targ v(z) val=${half} rise=1
let t_eval_ps = t_eval * 1e12
print t_eval_ps
.endc

.end
