* ------------------------------------------------------------------------------
* detector_capture.sp  Spacer capture of the completion detectors
* ------------------------------------------------------------------------------
.title detector_capture zolp_or2_1, zolp_c2_2 and zolp_c2s_2 at the rails

* Three circuits, each with its own sources. The LP3/1 detector sees word
* 0101 at 2 ns, which falls at 5 ns, and word 1010 a spacer later. The
* LP2/1 first level sees the same rails. The root alone sees both inputs
* rise at 2 ns, fall at 5 ns and rise again a low time later. Every spacer
* and the low time run 50 % to 50 %, from the last rail falling to the
* first rail rising, and every rail of a word moves at once.

* Rail ramps, full linear ramps of the end delays' z_rise_ps and z_fall_ps
* (88.21 and 58.65 ps at tt, 133.19 and 85.10 ps at ss, 20 to 80 %), over 0.6
.param rise_ramp = {vdd == 3.3 ? 147.02p : 221.98p}
.param fall_ramp = {vdd == 3.3 ? 97.75p : 141.83p}

* Routed wires of the block zolp_fifos, lumped. Each net carries the
* greatest total capacitance of its kind over the FIFO's ten stages and
* four bits in build/block/zolp_fifos.tt.spef, as in the ss file
.param wire_any    = 3.07f    $ lp31_any6_2
.param wire_half   = 2.77f    $ lp31_half2_0
.param wire_done   = 13.53f   $ lp31_d7
.param wire_any21  = 3.39f    $ lp21_any1_2
.param wire_half21 = 2.47f    $ lp21_half8_0

* Spacers and the root's low time, set by the searches below
.param spacer       = 5n
.param first_spacer = 5n
.param root_low     = 5n

* Word times
.param t_word = 2n
.param t_old  = 5n
.param t_next       = {t_old + fall_ramp / 2 + spacer - rise_ramp / 2}
.param t_next_first = {t_old + fall_ramp / 2 + first_spacer - rise_ramp / 2}
.param t_next_root  = {t_old + fall_ramp / 2 + root_low - rise_ramp / 2}

* Supply, reset until 1 ns, buffered onto the set pins
vvdd vdd 0 {vdd}
vreset reset 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
xreset reset rst vdd 0 zolp_buf_2


* ------------------------------------------------------------------------------
* LP3/1 detector
* ------------------------------------------------------------------------------

* Rails, word 0101 then 1010
vb0t b0t 0 pwl(0 0 {t_word} 0 {t_word + rise_ramp} {vdd} {t_old} {vdd} {t_old + fall_ramp} 0)
vb1f b1f 0 pwl(0 0 {t_word} 0 {t_word + rise_ramp} {vdd} {t_old} {vdd} {t_old + fall_ramp} 0)
vb2t b2t 0 pwl(0 0 {t_word} 0 {t_word + rise_ramp} {vdd} {t_old} {vdd} {t_old + fall_ramp} 0)
vb3f b3f 0 pwl(0 0 {t_word} 0 {t_word + rise_ramp} {vdd} {t_old} {vdd} {t_old + fall_ramp} 0)
vb0f b0f 0 pwl(0 0 {t_next} 0 {t_next + rise_ramp} {vdd})
vb1t b1t 0 pwl(0 0 {t_next} 0 {t_next + rise_ramp} {vdd})
vb2f b2f 0 pwl(0 0 {t_next} 0 {t_next + rise_ramp} {vdd})
vb3t b3t 0 pwl(0 0 {t_next} 0 {t_next + rise_ramp} {vdd})

* Detector, D(N)
xor0 b0f b0t any0 vdd 0 zolp_or2_1
xor1 b1f b1t any1 vdd 0 zolp_or2_1
xor2 b2f b2t any2 vdd 0 zolp_or2_1
xor3 b3f b3t any3 vdd 0 zolp_or2_1
xce0 any0 any1 half0 vdd 0 zolp_c2_2
xce1 any2 any3 half1 vdd 0 zolp_c2_2
xroot half0 half1 rst d vdd 0 zolp_c2s_2

* D(N)'s pins in the FIFO, PC of stage N-1's four twins and the delay cell
* and NAND3 of EVALB(N-2). The twins hold the spacer at B with EVALB high
xpc0 0 vdd 0 0 d vdd pc0f pc0t vdd 0 zolp_dand2la_1
xpc1 0 vdd 0 0 d vdd pc1f pc1t vdd 0 zolp_dand2la_1
xpc2 0 vdd 0 0 d vdd pc2f pc2t vdd 0 zolp_dand2la_1
xpc3 0 vdd 0 0 d vdd pc3f pc3t vdd 0 zolp_dand2la_1
xdelay d late vdd 0 zolp_dly4_1
xnand late d vdd evalb vdd 0 zolp_nand3_1

* Wires
cany0  any0  0 {wire_any}
cany1  any1  0 {wire_any}
cany2  any2  0 {wire_any}
cany3  any3  0 {wire_any}
chalf0 half0 0 {wire_half}
chalf1 half1 0 {wire_half}
cdone  d     0 {wire_done}


* ------------------------------------------------------------------------------
* LP2/1 first level
* ------------------------------------------------------------------------------

* Rails, word 0101 then 1010
vf0t f0t 0 pwl(0 0 {t_word} 0 {t_word + rise_ramp} {vdd} {t_old} {vdd} {t_old + fall_ramp} 0)
vf1f f1f 0 pwl(0 0 {t_word} 0 {t_word + rise_ramp} {vdd} {t_old} {vdd} {t_old + fall_ramp} 0)
vf2t f2t 0 pwl(0 0 {t_word} 0 {t_word + rise_ramp} {vdd} {t_old} {vdd} {t_old + fall_ramp} 0)
vf3f f3f 0 pwl(0 0 {t_word} 0 {t_word + rise_ramp} {vdd} {t_old} {vdd} {t_old + fall_ramp} 0)
vf0f f0f 0 pwl(0 0 {t_next_first} 0 {t_next_first + rise_ramp} {vdd})
vf1t f1t 0 pwl(0 0 {t_next_first} 0 {t_next_first + rise_ramp} {vdd})
vf2f f2f 0 pwl(0 0 {t_next_first} 0 {t_next_first + rise_ramp} {vdd})
vf3t f3t 0 pwl(0 0 {t_next_first} 0 {t_next_first + rise_ramp} {vdd})

* OR2s and C-elements
xfor0 f0f f0t fany0 vdd 0 zolp_or2_1
xfor1 f1f f1t fany1 vdd 0 zolp_or2_1
xfor2 f2f f2t fany2 vdd 0 zolp_or2_1
xfor3 f3f f3t fany3 vdd 0 zolp_or2_1
xfce0 fany0 fany1 fhalf0 vdd 0 zolp_c2_2
xfce1 fany2 fany3 fhalf1 vdd 0 zolp_c2_2

* The done's zolp_ac2_1, held cleared by PC high as while a spacer passes
xfdone fhalf0 fhalf1 vdd 0 fdone vdd 0 zolp_ac2_1

* Wires
cfany0  fany0  0 {wire_any21}
cfany1  fany1  0 {wire_any21}
cfany2  fany2  0 {wire_any21}
cfany3  fany3  0 {wire_any21}
cfhalf0 fhalf0 0 {wire_half21}
cfhalf1 fhalf1 0 {wire_half21}


* ------------------------------------------------------------------------------
* Root alone, for the hand check
* ------------------------------------------------------------------------------

* Both inputs from one pulse of three stacked steps, so that a low time
* shorter than the ramps still makes a valid source
vrup   rin1 0    pwl(0 0 {t_word} 0 {t_word + rise_ramp} {vdd})
vrdown rin2 rin1 pwl(0 0 {t_old} 0 {t_old + fall_ramp} {-vdd})
vrback rin  rin2 pwl(0 0 {t_next_root} 0 {t_next_root + rise_ramp} {vdd})
xralone rin rin rst rd vdd 0 zolp_c2s_2

* Its load, as D(N)'s
xrpc0 0 vdd 0 0 rd vdd rpc0f rpc0t vdd 0 zolp_dand2la_1
xrpc1 0 vdd 0 0 rd vdd rpc1f rpc1t vdd 0 zolp_dand2la_1
xrpc2 0 vdd 0 0 rd vdd rpc2f rpc2t vdd 0 zolp_dand2la_1
xrpc3 0 vdd 0 0 rd vdd rpc3f rpc3t vdd 0 zolp_dand2la_1
xrdelay rd rlate vdd 0 zolp_dly4_1
xrnand rlate rd vdd revalb vdd 0 zolp_nand3_1
crdone rd 0 {wire_done}


* ------------------------------------------------------------------------------
* Delays at a long spacer, then the three searches
* ------------------------------------------------------------------------------

* Each search halves a range of 0 to 2.5 ns twelve times, to 0.61 ps. A
* spacer captures when the output dips below 10 % of VDD after the old word
* starts to fall. The three searches share their runs, and both ends of the
* range are tried first. Where any range fails to bracket its capture,
* every capture time prints as failed rather than as an end of the range.
* The long spacer of 5 ns is twice the range. Every run limits its step to
* 20 ps. At 5 ps the tt delays moved by 2.2 ps at most and the capture times
* not at all (signoff sim at tt of a scratch copy with 5 ps, 2026-12-21).
* Compare with lt, gt and eq, because the control language reads < and >
* as redirections.
.control
set noaskquit
let lowest  = 0
let highest = 2.5e-9
let long    = 5e-9
let steps   = 12

* Vectors kept across runs, made before the first run so that they live in
* the constant plot, which destroy all keeps
let supply            = 0
let half              = 0
let low_detector      = lowest
let high_detector     = highest
let low_first         = lowest
let high_first        = highest
let low_root          = lowest
let high_root         = highest
let try_detector      = 0
let try_first         = 0
let try_root          = 0
let captured_detector = 0
let captured_first    = 0
let captured_root     = 0
let bracketed         = 1
let step              = -2

* Long spacer, every figure but the capture times
alterparam spacer = $&long
alterparam first_spacer = $&long
alterparam root_low = $&long
reset
save v(vdd) v(b0t) v(b0f) v(d) v(f0t) v(f0f) v(fhalf0) v(fhalf1)
tran 10p 13n 0 20p
let supply = v(vdd)[0]
let half   = supply / 2

* LP3/1 detector events, at half the supply
meas tran t_rail_rise  when v(b0t)=$&half rise=1
meas tran t_rail_fall  when v(b0t)=$&half fall=1
meas tran t_next_rise  when v(b0f)=$&half rise=1
meas tran t_d_rise     when v(d)=$&half rise=1 td=1.5n
meas tran t_d_fall     when v(d)=$&half fall=1 td=4n
meas tran t_d_rise2    when v(d)=$&half rise=2 td=1.5n

* LP2/1 first level events, the later half falling, the earlier rising
meas tran t_first_rail_rise when v(f0t)=$&half rise=1
meas tran t_first_rail_fall when v(f0t)=$&half fall=1
meas tran t_first_next_rise when v(f0f)=$&half rise=1
meas tran t_h0_rise  when v(fhalf0)=$&half rise=1
meas tran t_h1_rise  when v(fhalf1)=$&half rise=1
meas tran t_h0_fall  when v(fhalf0)=$&half fall=1
meas tran t_h1_fall  when v(fhalf1)=$&half fall=1
meas tran t_h0_rise2 when v(fhalf0)=$&half rise=2
meas tran t_h1_rise2 when v(fhalf1)=$&half rise=2

* Delays and shrinks, ps. A shrink is the rails' spacer less the output's
* low time, positive where the detector shortens the spacer
let spacer_ps        = (t_next_rise - t_rail_fall) * 1e12
let t_detect_rise_ps = (t_d_rise - t_rail_rise) * 1e12
let t_detect_fall_ps = (t_d_fall - t_rail_fall) * 1e12
let shrink_ps        = spacer_ps - (t_d_rise2 - t_d_fall) * 1e12
let t_h_rise  = t_h0_rise
let t_h_fall  = t_h0_fall
let t_h_rise2 = t_h0_rise2
if t_h1_rise gt t_h_rise
  let t_h_rise = t_h1_rise
end
if t_h1_fall gt t_h_fall
  let t_h_fall = t_h1_fall
end
if t_h1_rise2 lt t_h_rise2
  let t_h_rise2 = t_h1_rise2
end
let first_spacer_ps        = (t_first_next_rise - t_first_rail_fall) * 1e12
let first_t_detect_rise_ps = (t_h_rise - t_first_rail_rise) * 1e12
let first_t_detect_fall_ps = (t_h_fall - t_first_rail_fall) * 1e12
let first_shrink_ps        = first_spacer_ps - (t_h_rise2 - t_h_fall) * 1e12
print spacer_ps t_detect_rise_ps t_detect_fall_ps shrink_ps
print first_spacer_ps first_t_detect_rise_ps first_t_detect_fall_ps first_shrink_ps
destroy all

* Both ends, then the halvings, captured at the high end of each range
while step lt steps
  if step eq -2
    let try_detector = lowest
    let try_first    = lowest
    let try_root     = lowest
  else
    if step eq -1
      let try_detector = highest
      let try_first    = highest
      let try_root     = highest
    else
      let try_detector = (low_detector + high_detector) / 2
      let try_first    = (low_first + high_first) / 2
      let try_root     = (low_root + high_root) / 2
    end
  end
  alterparam spacer = $&try_detector
  alterparam first_spacer = $&try_first
  alterparam root_low = $&try_root
  reset
  save v(d) v(fhalf0) v(fhalf1) v(rd)
  tran 10p 9.5n 5n 20p
  let captured_detector = vecmin(v(d)) lt 0.1 * supply
  let captured_first    = vecmin(v(fhalf0)) lt 0.1 * supply and vecmin(v(fhalf1)) lt 0.1 * supply
  let captured_root     = vecmin(v(rd)) lt 0.1 * supply
  destroy all

  * Ends: none at the low end, all three at the high end
  if step eq -2
    if captured_detector or captured_first or captured_root
      let bracketed = 0
    end
  end
  if step eq -1
    if captured_detector eq 0 or captured_first eq 0 or captured_root eq 0
      let bracketed = 0
    end
  end
  if bracketed eq 0
    break
  end

  * Halvings
  if step ge 0
    if captured_detector
      let high_detector = try_detector
    else
      let low_detector = try_detector
    end
    if captured_first
      let high_first = try_first
    else
      let low_first = try_first
    end
    if captured_root
      let high_root = try_root
    else
      let low_root = try_root
    end
  end
  let step = step + 1
end

* Capture times, ps
if bracketed
  let capture_ps       = high_detector * 1e12
  let first_capture_ps = high_first * 1e12
  let root_low_ps      = high_root * 1e12
  print capture_ps first_capture_ps root_low_ps
else
  echo capture_ps = failed
  echo first_capture_ps = failed
  echo root_low_ps = failed
end
.endc
.end
