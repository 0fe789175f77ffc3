* ------------------------------------------------------------------------------
* timing_ps0.sp  PS0 stage delays T_EVAL, T_PRECH and T_DETECT
* ------------------------------------------------------------------------------
.title timing_ps0 zolp_dand2_1 stage with its detector

* Bit 0 of stage N is measured, driven by stage N-1's bit-0 gate and loaded as
* in the FIFO. Bits 1 to 3 of stage N run on their own PC, PCX, so that they
* complete before bit 0 and clear before it. Three idle gates carry their PC
* pins on D(N+1). No wire capacitance yet, the routed block's wires come later.

* Supply, reset until 1 ns, buffered onto the set pins
vvdd vdd 0 {vdd}
vreset reset 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
xreset reset rst vdd 0 zolp_buf_2

* Operand A, the dual-rail constant 1, one pair per stage
xhim one_tm vdd 0 zolp_tiehi
xlom one_fm vdd 0 zolp_tielo
xhin one_tn vdd 0 zolp_tiehi
xlon one_fn vdd 0 zolp_tielo
xhix one_tx vdd 0 zolp_tiehi
xlox one_fx vdd 0 zolp_tielo
xhip one_tp vdd 0 zolp_tiehi
xlop one_fp vdd 0 zolp_tielo

* Stage N-2's rails. Word 0101 at 3 ns with bit 0 held back to 5 ns, spacer
* at 7 ns, then bit 0 alone at 14 ns while D(N+1) still precharges stage N
vb0t b0t 0 pwl(0 0 5n 0 5.2n {vdd} 7n {vdd} 7.2n 0 14n 0 14.2n {vdd})
vb0f b0f 0 0
vb1t b1t 0 0
vb1f b1f 0 pwl(0 0 3n 0 3.2n {vdd} 7n {vdd} 7.2n 0)
vb2t b2t 0 pwl(0 0 3n 0 3.2n {vdd} 7n {vdd} 7.2n 0)
vb2f b2f 0 0
vb3t b3t 0 0
vb3f b3f 0 pwl(0 0 3n 0 3.2n {vdd} 7n {vdd} 7.2n 0)

* Stage N-1, precharged by D(N)
xm0 one_fm one_tm b0f b0t d0 m0f m0t vdd 0 zolp_dand2_1
xm1 one_fm one_tm b1f b1t d0 m1f m1t vdd 0 zolp_dand2_1
xm2 one_fm one_tm b2f b2t d0 m2f m2t vdd 0 zolp_dand2_1
xm3 one_fm one_tm b3f b3t d0 m3f m3t vdd 0 zolp_dand2_1

* Stage N-1's bit-0 OR2 on the driver, its C-element left out
xom0 m0f m0t om0 vdd 0 zolp_or2_1

* Stage N, bit 0, and the idle gates on D(N+1)
xn0 one_fn one_tn m0f m0t d1 n0f n0t vdd 0 zolp_dand2_1
xs1 one_fn one_tn 0 0 d1 s1f s1t vdd 0 zolp_dand2_1
xs2 one_fn one_tn 0 0 d1 s2f s2t vdd 0 zolp_dand2_1
xs3 one_fn one_tn 0 0 d1 s3f s3t vdd 0 zolp_dand2_1

* Stage N, bits 1 to 3, precharged by PCX at 9 ns
vpcx pcx 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 9n 0 9.2n {vdd})
xn1 one_fx one_tx m1f m1t pcx n1f n1t vdd 0 zolp_dand2_1
xn2 one_fx one_tx m2f m2t pcx n2f n2t vdd 0 zolp_dand2_1
xn3 one_fx one_tx m3f m3t pcx n3f n3t vdd 0 zolp_dand2_1

* Stage N+1, bit 0, evaluating once reset has passed
vd2 d2 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
xp0 one_fp one_tp n0f n0t d2 p0f p0t vdd 0 zolp_dand2_1

* Stage N's detector, D(N)
xo0 n0f n0t o0 vdd 0 zolp_or2_1
xo1 n1f n1t o1 vdd 0 zolp_or2_1
xo2 n2f n2t o2 vdd 0 zolp_or2_1
xo3 n3f n3t o3 vdd 0 zolp_or2_1
xc0 o0 o1 c0 vdd 0 zolp_c2_2
xc1 o2 o3 c1 vdd 0 zolp_c2_2
xroot c0 c1 rst d0 vdd 0 zolp_c2s_2

* Stage N+1's detector from its C-elements on, D(N+1). Its OR2 outputs rise
* at 10.5 and 11 ns and fall at 15.5 and 16 ns
va0 a0 0 pwl(0 0 10.5n 0 10.7n {vdd} 15.5n {vdd} 15.7n 0)
va1 a1 0 pwl(0 0 11n 0 11.2n {vdd} 16n {vdd} 16.2n 0)
xca0 a0 a0 ca0 vdd 0 zolp_c2_2
xca1 a1 a1 ca1 vdd 0 zolp_c2_2
xroot1 ca0 ca1 rst d1 vdd 0 zolp_c2s_2

.tran 2p 18n

* Events, each at half the supply
.meas tran t_b1_rise    when v(m0t)='vdd / 2' rise=1 td=4n
.meas tran t_z_rise     when v(n0t)='vdd / 2' rise=1 td=4n
.meas tran t_d_rise     when v(d0)='vdd / 2'  rise=1 td=4n
.meas tran t_pc_rise    when v(d1)='vdd / 2'  rise=1 td=10n
.meas tran t_z_fall     when v(n0t)='vdd / 2' fall=1 td=10n
.meas tran t_d_fall     when v(d0)='vdd / 2'  fall=1 td=10n
.meas tran t_pc_fall    when v(d1)='vdd / 2'  fall=1 td=15n
.meas tran t_z_rise_pc  when v(n0t)='vdd / 2' rise=1 td=15n

* Delays
.meas tran t_eval_ps         param='(t_z_rise - t_b1_rise) * 1e12'
.meas tran t_eval_pc_ps      param='(t_z_rise_pc - t_pc_fall) * 1e12'
.meas tran t_prech_ps        param='(t_z_fall - t_pc_rise) * 1e12'
.meas tran t_detect_rise_ps  param='(t_d_rise - t_z_rise) * 1e12'
.meas tran t_detect_fall_ps  param='(t_d_fall - t_z_fall) * 1e12'

* Transitions, 20 to 80 percent of the supply
.meas tran z_rise trig v(n0t) val='0.2 * vdd' rise=1 td=4n  targ v(n0t) val='0.8 * vdd' rise=1 td=4n
.meas tran z_fall trig v(n0t) val='0.8 * vdd' fall=1 td=10n targ v(n0t) val='0.2 * vdd' fall=1 td=10n
.meas tran d_rise trig v(d0)  val='0.2 * vdd' rise=1 td=4n  targ v(d0)  val='0.8 * vdd' rise=1 td=4n
.meas tran d_fall trig v(d0)  val='0.8 * vdd' fall=1 td=10n targ v(d0)  val='0.2 * vdd' fall=1 td=10n
.meas tran z_rise_ps param='z_rise * 1e12'
.meas tran z_fall_ps param='z_fall * 1e12'
.meas tran d_rise_ps param='d_rise * 1e12'
.meas tran d_fall_ps param='d_fall * 1e12'
.end
