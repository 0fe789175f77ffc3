* ------------------------------------------------------------------------------
* input_reset_lp21.sp  LP2/1 stage N re-enabled after its old word clears
* ------------------------------------------------------------------------------
.title input_reset_lp21 zolp_ac2_1 in one LP2/1 stage

* As input_reset.sp, with lookahead twins whose EVALB(N) is NAND(D(N+2)
* delayed, D(N+2), RESETB). Stage N+1 evaluates early, so PC(N) falls
* sooner than in LP2/2. Stages N-1 to N+1 and the detectors of N to N+2
* are real cells. D(N+3) stays low, so one token passes and D(N+1) falls
* once.

* Supply, reset released at 2 ns
vvdd vdd 0 {vdd}
vreset reset 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vd3 d3 0 0
xresetb reset resetb vdd 0 zolp_inv_1

* EVALB of stages N-1, N and N+1
xdlm d1 lm vdd 0 zolp_dly4_1
xdln d2 ln vdd 0 zolp_dly4_1
xdlp d3 lp vdd 0 zolp_dly4_1
xevm lm d1 resetb evm vdd 0 zolp_nand3_1
xevn ln d2 resetb evn vdd 0 zolp_nand3_1
xevp lp d3 resetb evp vdd 0 zolp_nand3_1

* Operand A of every gate, the dual-rail constant 1
xtiehi one_t vdd 0 zolp_tiehi
xtielo one_f vdd 0 zolp_tielo

* Word 1010 into stage N-1 at 4 ns, back to the spacer at 4.6 ns as stage N-2
* would precharge once stage N-1 has seen it
vb0t b0t 0 0
vb0f b0f 0 pwl(0 0 4n 0 4.2n {vdd} 4.6n {vdd} 4.8n 0)
vb1t b1t 0 pwl(0 0 4n 0 4.2n {vdd} 4.6n {vdd} 4.8n 0)
vb1f b1f 0 0
vb2t b2t 0 0
vb2f b2f 0 pwl(0 0 4n 0 4.2n {vdd} 4.6n {vdd} 4.8n 0)
vb3t b3t 0 pwl(0 0 4n 0 4.2n {vdd} 4.6n {vdd} 4.8n 0)
vb3f b3f 0 0

* Stage N-1, precharged by D(N) and EVALB(N-1)
xm0 one_f one_t b0f b0t d0 evm m0f m0t vdd 0 zolp_dand2la_1
xm1 one_f one_t b1f b1t d0 evm m1f m1t vdd 0 zolp_dand2la_1
xm2 one_f one_t b2f b2t d0 evm m2f m2t vdd 0 zolp_dand2la_1
xm3 one_f one_t b3f b3t d0 evm m3f m3t vdd 0 zolp_dand2la_1

* Stage N's early done D(N) over stage N-1's outputs
xon0 m0f m0t on0 vdd 0 zolp_or2_1
xon1 m1f m1t on1 vdd 0 zolp_or2_1
xon2 m2f m2t on2 vdd 0 zolp_or2_1
xon3 m3f m3t on3 vdd 0 zolp_or2_1
xcn0 on0 on1 cn0 vdd 0 zolp_c2_2
xcn1 on2 on3 cn1 vdd 0 zolp_c2_2
xac2n cn0 cn1 d1 reset d0 vdd 0 zolp_ac2_1

* Stage N, precharged by D(N+1) and EVALB(N)
xn0 one_f one_t m0f m0t d1 evn n0f n0t vdd 0 zolp_dand2la_1
xn1 one_f one_t m1f m1t d1 evn n1f n1t vdd 0 zolp_dand2la_1
xn2 one_f one_t m2f m2t d1 evn n2f n2t vdd 0 zolp_dand2la_1
xn3 one_f one_t m3f m3t d1 evn n3f n3t vdd 0 zolp_dand2la_1

* Stage N+1's early done D(N+1)
xoa0 n0f n0t oa0 vdd 0 zolp_or2_1
xoa1 n1f n1t oa1 vdd 0 zolp_or2_1
xoa2 n2f n2t oa2 vdd 0 zolp_or2_1
xoa3 n3f n3t oa3 vdd 0 zolp_or2_1
xca0 oa0 oa1 ca0 vdd 0 zolp_c2_2
xca1 oa2 oa3 ca1 vdd 0 zolp_c2_2
xac2a ca0 ca1 d2 reset d1 vdd 0 zolp_ac2_1

* Stage N+1, precharged by D(N+2) and EVALB(N+1)
xp0 one_f one_t n0f n0t d2 evp p0f p0t vdd 0 zolp_dand2la_1
xp1 one_f one_t n1f n1t d2 evp p1f p1t vdd 0 zolp_dand2la_1
xp2 one_f one_t n2f n2t d2 evp p2f p2t vdd 0 zolp_dand2la_1
xp3 one_f one_t n3f n3t d2 evp p3f p3t vdd 0 zolp_dand2la_1

* Stage N+2's early done D(N+2)
xob0 p0f p0t ob0 vdd 0 zolp_or2_1
xob1 p1f p1t ob1 vdd 0 zolp_or2_1
xob2 p2f p2t ob2 vdd 0 zolp_or2_1
xob3 p3f p3t ob3 vdd 0 zolp_or2_1
xcb0 ob0 ob1 cb0 vdd 0 zolp_c2_2
xcb1 ob2 ob3 cb1 vdd 0 zolp_c2_2
xac2b cb0 cb1 d3 reset d2 vdd 0 zolp_ac2_1

* Wire allowance of 10 fF on each done and EVALB and 5 fF on each detector
* net, until the routed block gives real wires
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cevm evm 0 10f
cevn evn 0 10f
cevp evp 0 10f
ccn0 cn0 0 5f
ccn1 cn1 0 5f

.tran 2p 14n

* Events after the token enters, each at half the supply
.meas tran t_d0_rise  when v(d0)='vdd / 2' rise=1 td=4n
.meas tran t_cn0_fall when v(cn0)='vdd / 2' fall=1 td=4n
.meas tran t_cn1_fall when v(cn1)='vdd / 2' fall=1 td=4n
.meas tran t_d1_rise  when v(d1)='vdd / 2' rise=1 td=4n
.meas tran t_d1_fall  when v(d1)='vdd / 2' fall=1 td=4n
.meas tran t_enable   when v(xac2n.enable)='vdd / 2' rise=1 td=4n

* Figures: the margin from the last data input falling to the set path
* opening, and the done of stage N at the end, which a stale word would set
.meas tran t_data_ps param='max(t_cn0_fall, t_cn1_fall) * 1e12'
.meas tran margin_ps param='t_enable * 1e12 - t_data_ps'
.meas tran enable_delay_ps param='(t_enable - t_d1_fall) * 1e12'
.meas tran d0_end_over_vdd find par('v(d0) / vdd') at=14n
.end
