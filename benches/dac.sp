knob DAC transfer and settling
* ------------------------------------------------------------------------
* dac.sp    knob DAC transfer and settling testbench
* ------------------------------------------------------------------------

* Newton needs a few hundred iterations at the cold corners.
.option method=trap noinit itl1=500

* ------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------
Vdd      vdd    0      {vdd}
Xbias    vdd    0      vbn    vbp    ilcm_bias

* ------------------------------------------------------------------------
* Code and band stimulus
* ------------------------------------------------------------------------
* The DC sweep walks vcode from 0.5 to 63.5 and the B sources decode it.
* In the transient vcode rests at 0 and the PWL sources add the code
* sequence 31, 32, 31, 0, 63, 0 with edges at 5, 45, 85, 235 and 385 ns,
* so that each measured step starts from a settled state. Two kit
* inverters give each bit a logic edge.
.param te = 60p
Vcode    code   0      0
Vband    band   0      0

.func bit(x, k) {floor(x / pow(2, k)) - 2 * floor(x / pow(2, k + 1))}

Bd5      d5     0      v = {vdd} * bit(v(code), 5)
Bd4      d4     0      v = {vdd} * bit(v(code), 4)
Bd3      d3     0      v = {vdd} * bit(v(code), 3)
Bd2      d2     0      v = {vdd} * bit(v(code), 2)
Bd1      d1     0      v = {vdd} * bit(v(code), 1)
Bd0      d0     0      v = {vdd} * bit(v(code), 0)

Vs5      s5     d5     dc 0 pwl(0 0 5n 0 {5n+te} {vdd} 45n {vdd} {45n+te} 0 235n 0 {235n+te} {vdd} 385n {vdd} {385n+te} 0)
Vs4      s4     d4     dc 0 pwl(0 {vdd} 5n {vdd} {5n+te} 0 45n 0 {45n+te} {vdd} 85n {vdd} {85n+te} 0 235n 0 {235n+te} {vdd} 385n {vdd} {385n+te} 0)
Vs3      s3     d3     dc 0 pwl(0 {vdd} 5n {vdd} {5n+te} 0 45n 0 {45n+te} {vdd} 85n {vdd} {85n+te} 0 235n 0 {235n+te} {vdd} 385n {vdd} {385n+te} 0)
Vs2      s2     d2     dc 0 pwl(0 {vdd} 5n {vdd} {5n+te} 0 45n 0 {45n+te} {vdd} 85n {vdd} {85n+te} 0 235n 0 {235n+te} {vdd} 385n {vdd} {385n+te} 0)
Vs1      s1     d1     dc 0 pwl(0 {vdd} 5n {vdd} {5n+te} 0 45n 0 {45n+te} {vdd} 85n {vdd} {85n+te} 0 235n 0 {235n+te} {vdd} 385n {vdd} {385n+te} 0)
Vs0      s0     d0     dc 0 pwl(0 {vdd} 5n {vdd} {5n+te} 0 45n 0 {45n+te} {vdd} 85n {vdd} {85n+te} 0 235n 0 {235n+te} {vdd} 385n {vdd} {385n+te} 0)

Br3      r3     0      v = {vdd} * bit(v(band), 3)
Br2      r2     0      v = {vdd} * bit(v(band), 2)
Br1      r1     0      v = {vdd} * bit(v(band), 1)
Br0      r0     0      v = {vdd} * bit(v(band), 0)

* Logic output stage. The nfets are 0.5 um long because a minimum-length
* nfet held at zero Vds fails Newton's test at ff, -40 C, and the direct
* operating point below must not depend on the stimulus.
.subckt drv in out vdd
Xn1      mid    in     0      0      sky130_fd_pr__nfet_01v8 w=1.3  l=0.5  ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp1      mid    in     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xn2      out    mid    0      0      sky130_fd_pr__nfet_01v8 w=1.3  l=0.5  ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp2      out    mid    vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Cw       out    0      5f
.ends drv

Xd5      s5     c5     vdd    drv
Xd4      s4     c4     vdd    drv
Xd3      s3     c3     vdd    drv
Xd2      s2     c2     vdd    drv
Xd1      s1     c1     vdd    drv
Xd0      s0     c0     vdd    drv
Xe3      r3     b3     vdd    drv
Xe2      r2     b2     vdd    drv
Xe1      r1     b1     vdd    drv
Xe0      r0     b0     vdd    drv

* ------------------------------------------------------------------------
* Device and core load
* ------------------------------------------------------------------------
Vid      vdd    vdda   0
Xdac     vdda 0 vbn vbp c5 c4 c3 c2 c1 c0 b3 b2 b1 b0 vfb ilcm_dac

* The core filters VFB through 1 kohm and 1 pF before its two knob
* switches, whose channels sit at the foot level.
Cwr      vfb    0      15f
Xrf      vfb    vfbi   0      sky130_fd_pr__res_high_po_0p69 l=1
Xcf      vfbi   0      sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vkb      kb     0      0.32
Xk1      kb     vfbi   kb     0      sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=12.5 as=12.5 pd=55 ps=55
Xk2      kb     vfbi   kb     0      sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=12.5 as=12.5 pd=55 ps=55

.control
set num_threads=1

* ------------------------------------------------------------------------
* Direct operating points
* ------------------------------------------------------------------------
* Newton runs from the initial guess alone, with no gmin or source
* stepping and no transient fallback, so a point that does not converge
* stops the run with an error and leaves no vector behind.
optran 1 0 0 0 0 0
let opcount = 0
let opdone = 0
foreach bandv 0.5 8.5 15.5
  foreach codev 0.5 32.5 63.5
    alter vband dc = $bandv
    alter vcode dc = $codev
    op
    let opcount = opcount + 1
    let vop = v(vfb)
    if length(vop) = 1
      let opdone = opdone + 1
    end
    echo "direct op at band $bandv code $codev: vfb = $&vop"
    destroy
  end
end
setplot const
let opdirect = opdone / opcount
echo "op_direct = $&opdirect"
if opdirect < 1
  echo "dac: a direct operating point failed, no further figures"
  quit 1
end
alter vband dc = 0
alter vcode dc = 0

* The sweep and the transient below continue from the direct points with
* ngspice's usual fallbacks, since a DC sweep's first point can fail at
* ss, -40 C even where the same point's op converges directly.
optran 1 1 1 100n 10u 0

* ------------------------------------------------------------------------
* Transfer at bands 0 and 15
* ------------------------------------------------------------------------
dc vcode 0.5 63.5 1
let vfb0 = v(vfb)
let idd0 = i(vid)
alter vband dc = 15.5
dc vcode 0.5 63.5 1
let vfb15 = v(vfb)
let step15 = vfb15[1,63] - vfb15[0,62]
let step0 = dc1.vfb0[1,63] - dc1.vfb0[0,62]
wrdata vfb.txt dc1.vfb0 vfb15

let f0 = dc1.vfb0[0]
let f1 = dc1.vfb0[32]
let f2 = dc1.vfb0[63]
let f3 = vfb15[0]
let f4 = vfb15[32]
let f5 = vfb15[63]
echo "vfb_b0_c0 = $&f0"
echo "vfb_b0_c32 = $&f1"
echo "vfb_b0_c63 = $&f2"
echo "vfb_b15_c0 = $&f3"
echo "vfb_b15_c32 = $&f4"
echo "vfb_b15_c63 = $&f5"
let smin = min(vecmin(step0), vecmin(step15)) * 1000
let smax = max(vecmax(step0), vecmax(step15)) * 1000
echo "step_min_mv = $&smin"
echo "step_max_mv = $&smax"
let ia = dc1.idd0[32] * 1e6
echo "idd_ua = $&ia"

* ------------------------------------------------------------------------
* Settling at band 15
* ------------------------------------------------------------------------
* Each event is a start time, a final code and a window. The tolerance is
* half the smaller step next to the final code. Events 0 and 1 cross the
* major carry one code at a time, events 2 and 3 are full scale.
let tev = vector(4)
let cev = vector(4)
let wev = vector(4)
let tev[0] = 5n
let cev[0] = 32
let wev[0] = 40n
let tev[1] = 45n
let cev[1] = 31
let wev[1] = 40n
let tev[2] = 235n
let cev[2] = 63
let wev[2] = 150n
let tev[3] = 385n
let cev[3] = 0
let wev[3] = 150n
let vfin = vector(4)
let tol = vector(4)
let k = 0
while k < 4
  let c = cev[k]
  let vfin[k] = vfb15[c]
  if c = 0
    let tol[k] = step15[0] / 2
  else
    if c = 63
      let tol[k] = step15[62] / 2
    else
      let tol[k] = min(step15[c - 1], step15[c]) / 2
    end
  end
  let k = k + 1
end

* The core's knob gate (vfbi) is timed too, since its 1 kohm and 1 pF
* filter sets how fast the frequency follows.
tran 20p 535n 0 50p
let vstart = v(vfb)[0]
let vexp = dc2.vfb15[31]
let verr = abs(vstart - vexp) * 1000
echo "transient starts at code 31 within $&verr mV"
let small = 0
let large = 0
let knob = 0
let k = 0
while k < 4
  let t0 = dc2.tev[k]
  let t1 = t0 + dc2.wev[k]
  let vf = dc2.vfin[k]
  let h = dc2.tol[k]
  let bad = (abs(v(vfb) - vf) gt h) and (time gt t0) and (time lt t1)
  let ts = vecmax(time * bad) - t0
  let badk = (abs(v(vfbi) - vf) gt h) and (time gt t0) and (time lt t1)
  let tk = vecmax(time * badk) - t0
  if ts < 0
    let ts = 0
  end
  let tn = ts * 1e9
  let tkn = tk * 1e9
  let hm = h * 1e3
  let cc = dc2.cev[k]
  echo "step to code $&cc settles in $&tn ns at vfb and $&tkn ns at vfbi, to $&hm mV"
  if k < 2
    if ts > small
      let small = ts
    end
    if tk > knob
      let knob = tk
    end
  else
    if ts > large
      let large = ts
    end
  end
  let k = k + 1
end
let sn = small * 1e9
let ln = large * 1e9
let kn = knob * 1e9
echo "settle_ns = $&sn"
echo "settle_fs_ns = $&ln"
echo "settle_knob_ns = $&kn"
rusage time
.endc
.end
