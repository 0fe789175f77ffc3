* ------------------------------------------------------------------------------
* reset_release.sp  LP2 dones at 0 after RESET falls with skew
* ------------------------------------------------------------------------------
.title reset_release zolp_ac2_1 chains

* Two chains of three stage dones, D(k) from zolp_ac2_1 with PC(k) = D(k+1),
* as in LP2/2 and LP2/1. Each set pin sees RESET fall 400 ps after its
* neighbour's, rising to the right in chain a and to the left in chain b.
* The done right of each chain is released at once and stays low, so the
* last cell has PC low through the whole reset and only S clears it. Its
* state is set by a token before the second reset.

* Supply and the right neighbours
vvdd vdd 0 {vdd}
vright right 0 0

* RESET from t = 0, released at 3 ns, asserted again at 10 ns and released
* at 16 ns; each pin 400 ps after the one before it in its chain
vs1a s1a 0 pwl(0 {vdd} 3.0n {vdd} 3.2n 0 10.0n 0 10.2n {vdd} 16.0n {vdd} 16.2n 0)
vs2a s2a 0 pwl(0 {vdd} 3.4n {vdd} 3.6n 0 10.4n 0 10.6n {vdd} 16.4n {vdd} 16.6n 0)
vs3a s3a 0 pwl(0 {vdd} 3.8n {vdd} 4.0n 0 10.8n 0 11.0n {vdd} 16.8n {vdd} 17.0n 0)
vs1b s1b 0 pwl(0 {vdd} 3.8n {vdd} 4.0n 0 10.8n 0 11.0n {vdd} 16.8n {vdd} 17.0n 0)
vs2b s2b 0 pwl(0 {vdd} 3.4n {vdd} 3.6n 0 10.4n 0 10.6n {vdd} 16.4n {vdd} 16.6n 0)
vs3b s3b 0 pwl(0 {vdd} 3.0n {vdd} 3.2n 0 10.0n 0 10.2n {vdd} 16.0n {vdd} 16.2n 0)

* A token at the last cell of each chain between the resets, its detector
* inputs up from 6 ns to 8 ns
vtoken token 0 pwl(0 0 6n 0 6.2n {vdd} 8n {vdd} 8.2n 0)

* Chain a
xd1a 0 0 d2a s1a d1a vdd 0 zolp_ac2_1
xd2a 0 0 d3a s2a d2a vdd 0 zolp_ac2_1
xd3a token token right s3a d3a vdd 0 zolp_ac2_1

* Chain b
xd1b 0 0 d2b s1b d1b vdd 0 zolp_ac2_1
xd2b 0 0 d3b s2b d2b vdd 0 zolp_ac2_1
xd3b token token right s3b d3b vdd 0 zolp_ac2_1

* Each done drives four gate PC pins and a NAND2, about 25 fF, and 10 fF of
* wire allowance
cd1a d1a 0 35f
cd2a d2a 0 35f
cd3a d3a 0 35f
cd1b d1b 0 35f
cd2b d2b 0 35f
cd3b d3b 0 35f

.tran 5p 22n

* Dones during the second reset, after the last set pin has risen
.meas tran forced1a find v(d1a) at=15n
.meas tran forced2a find v(d2a) at=15n
.meas tran forced3a find v(d3a) at=15n
.meas tran forced1b find v(d1b) at=15n
.meas tran forced2b find v(d2b) at=15n
.meas tran forced3b find v(d3b) at=15n

* The token's done before the second reset
.meas tran token_done find v(d3a) at=9.5n

* Dones after each release
.meas tran first1a find v(d1a) at=9n
.meas tran first2a find v(d2a) at=9n
.meas tran first1b find v(d1b) at=9n
.meas tran first2b find v(d2b) at=9n
.meas tran end1a find v(d1a) at=22n
.meas tran end2a find v(d2a) at=22n
.meas tran end3a find v(d3a) at=22n
.meas tran end1b find v(d1b) at=22n
.meas tran end2b find v(d2b) at=22n
.meas tran end3b find v(d3b) at=22n

* Figures over VDD: the least done while RESET holds it, the highest done
* after a release, and the token's done to show its state was set
.meas tran forced_min_over_vdd param='min(min(min(forced1a, forced2a), min(forced3a, forced1b)), min(forced2b, forced3b)) / vdd'
.meas tran released_max_over_vdd param='max(max(max(max(abs(end1a), abs(end2a)), max(abs(end3a), abs(end1b))), max(abs(end2b), abs(end3b))), max(max(abs(first1a), abs(first2a)), max(abs(first1b), abs(first2b)))) / vdd'
.meas tran token_over_vdd param='token_done / vdd'
.end
