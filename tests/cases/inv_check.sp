* ------------------------------------------------------------------------------
* inv_check.sp  Second measure of zolp_inv_1, tt, slew 0.2 ns, 20 fF
* ------------------------------------------------------------------------------
.title inv_check

* Models and the extracted inverter, from the project's root
.lib cornerMOShv.lib mos_tt
.temp 27
.include ../../build/extracted/zolp_inv_1.spice

* Supplies
vdd  vdd 0 3.3
vss  vss 0 0

* Input: 0 to 3.3 V in 0.3333 ns is 0.2 ns from 20 to 80 percent
vin  a 0 pulse(0 3.3 1n 0.33333n 0.33333n 5n 12n)

* Inverter and load
xinv a y vdd vss zolp_inv_1
cl   y 0 20f

* Trapezoidal steps of at most 1 ps, unlike the characteriser's Gear runs
.option reltol=1e-4
.tran 0.2p 2.5n 0 1p

* Output fall: delay at half VDD, slew from 80 to 20 percent
.meas tran t_in   when v(a)=1.65 rise=1
.meas tran t_out  when v(y)=1.65 fall=1
.meas tran t_high when v(y)=2.64 fall=1
.meas tran t_low  when v(y)=0.66 fall=1
.meas tran fall_delay param='t_out - t_in'
.meas tran fall_slew  param='t_low - t_high'
.end
