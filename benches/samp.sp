ilcm_samp testbench
* ------------------------------------------------------------------------
* samp.sp    sampler decision point, clock to output, resolution
* ------------------------------------------------------------------------

.option method=trap
.param tref  = {1/(fref_mhz*1e6)}
.param tedge = 0.1n
.param tdel  = 0
.param prior = 0
.param trc   = 50
.param trd   = 50
.param tc0   = {1.25e-12*trc}
.param td0   = {1.25e-12*trd}

* ------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------
* The quadrature sampler, which only loads CKS, has its own source so that
* vdd reads the sampler under test alone.

vdd   vdd   0     {vdd}
vddq  vddq  0     {vdd}

* carries the reference period into the control block
vper  per   0     {tref}

* ------------------------------------------------------------------------
* CKS and D
* ------------------------------------------------------------------------
* trc and trd are 10 to 90% edges in ps, so the pulse ramps are 1.25 times
* longer. tdel moves the D edge against the CKS edge at the sources, and the
* figures are taken from the crossings at the sampler's own pins.

vck   ck0   0     pwl(0 0 {tedge-tc0/2} 0 {tedge+tc0/2} {vdd} {tedge+tref/2-tc0/2} {vdd}
+                     {tedge+tref/2+tc0/2} 0)
rck   ck0   cks   100
cwck  cks   0     4f

vd    d0    0     pwl(0 0 {tedge+1e-12*tdel-td0/2} 0 {tedge+1e-12*tdel+td0/2} {vdd})
rd    d0    d     100
cwd   d     0     2f

* ------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------
* The state before the sampled edge is set by .ic on the output latch.

xdut  vdd   0     cks   d     bb    ilcm_samp
xq    vddq  0     cks   0     bbq   ilcm_samp
cbb   bb    0     10f
cbbq  bbq   0     10f

.ic v(bb)={prior*vdd} v(xdut.qn)={vdd-prior*vdd}

.control
set num_threads=1

* results live in the const plot, so they survive each new transient
let vh     = @vdd[dc]/2
let vhi    = 0.9*@vdd[dc]
let vlo    = 0.1*@vdd[dc]
let tend   = 1.2e-9
let tread  = 1.1e-9
let tper   = @vper[dc]
let tfull  = tper - 0.05e-9
let tlast  = tfull - 0.01e-9
let k      = 0
let n      = 0
let lo     = 0
let hi     = 0
let mid    = 0
let t      = 0
let res0   = 0
let res1   = 0
let clean  = 1
let tnear  = 0
let tfar   = 0
let tq_rise = 0
let tq_fall = 0
let tau_ps = 0
let supply_ua = 0
let iclk = 0

* ------------------------------------------------------------------------
* Decision point by bisection
* ------------------------------------------------------------------------
* Each case bisects the D edge time until BB flips, from a span of 80 ps.
* The span sits 0.3 ps off centre so that no step puts the D ramp exactly on
* the CKS ramp, since breakpoints that nearly coincide can stop ngspice with
* a time step too small. BB is read 1.0 ns after the edge, well past the
* slowest resolution seen. Case 0 is the nominal one, case 1 starts from BB
* high, cases 2 to 5 move the edge rates. A case is valid only when both
* outcomes were seen.

compose cprior values 0  1  0  0  0  0
compose ctrc   values 50 50 30 60 50 50
compose ctrd   values 50 50 30 60 30 60
compose csteps values 16 14 11 11 11 11
let clo    = vector(6)
let chi    = vector(6)
let coff   = vector(6)
let cvalid = vector(6)

while k < 6
  let t = cprior[k]
  alterparam prior = $&t
  let t = ctrc[k]
  alterparam trc = $&t
  let t = ctrd[k]
  alterparam trd = $&t
  let lo = -40.3
  let hi = 39.7
  let n = 0
  while n < csteps[k]
    let mid = (lo + hi)/2
    alterparam tdel = $&mid
    reset
    tran 1p $&tend 0 1p
    meas tran bbread find v(bb) at=$&tread
    if bbread > vh
      let lo = mid
    else
      let hi = mid
    end
    let n = n + 1
  end
  if lo > -40.3
    if hi < 39.7
      let cvalid[k] = 1
    end
  end
  let clo[k] = lo
  let chi[k] = hi

* pin offset at the flip
  alterparam tdel = $&lo
  reset
  tran 1p $&tend 0 1p
  meas tran tck when v(cks)=$&vh rise=1
  meas tran tdd when v(d)=$&vh rise=1
  let coff[k] = 1e12*(tdd - tck) + (hi - lo)/2
  let k = k + 1
end

* ------------------------------------------------------------------------
* Resolution at the flip
* ------------------------------------------------------------------------
* The last crossing of the 10% band is taken, so a late glitch counts. Each
* run lasts until just before the next CKS edge and must end on a clean
* level. Two more points at 0.1 and 0.001 ps from the flip give the
* regeneration time constant.

alterparam prior = 0
alterparam trc = 50
alterparam trd = 50
let t = clo[0]
alterparam tdel = $&t
reset
tran 1p $&tfull 0 1p
meas tran tck when v(cks)=$&vh rise=1
meas tran tres when v(bb)=$&vhi rise=last
meas tran bbend find v(bb) at=$&tlast
let res0 = tres - tck
if bbend < vhi
  let clean = 0
end

alterparam prior = 1
let t = chi[1]
alterparam tdel = $&t
reset
tran 1p $&tfull 0 1p
meas tran tck when v(cks)=$&vh rise=1
meas tran tres when v(bb)=$&vlo fall=last
meas tran bbend find v(bb) at=$&tlast
let res1 = tres - tck
if bbend > vlo
  let clean = 0
end

alterparam prior = 0
let t = clo[0] - 0.1
alterparam tdel = $&t
reset
tran 1p $&tend 0 1p
meas tran tres when v(bb)=$&vhi rise=last
let tfar = tres
let t = clo[0] - 0.001
alterparam tdel = $&t
reset
tran 1p $&tend 0 1p
meas tran tres when v(bb)=$&vhi rise=last
let tnear = tres
let tau_ps = 1e12*(tnear - tfar)/ln(100)

* ------------------------------------------------------------------------
* Clock to output and supply
* ------------------------------------------------------------------------
* D 10 ps clear of the flip, BB starting from the other level. The rising
* case runs a whole reference period. A second period with D held low gives
* the clock's own share, and the supply figure adds the D edges at their
* real rate, one rising and one falling in 16 periods, taking the falling
* edge to cost what the rising one does.

let t = clo[0] - 10
alterparam tdel = $&t
reset
tran 1p $&tfull 0 1p
meas tran tck when v(cks)=$&vh rise=1
meas tran tq when v(bb)=$&vhi rise=1
meas tran qdd integ i(vdd) from=0 to=$&tfull
let tq_rise = tq - tck
let supply_ua = -1e6*qdd/tper

alterparam tdel = 10000
reset
tran 1p $&tfull 0 1p
meas tran qdd integ i(vdd) from=0 to=$&tfull
let iclk = -1e6*qdd/tper
let supply_ua = iclk + (supply_ua - iclk)*2/16

alterparam prior = 1
let t = chi[1] + 10
alterparam tdel = $&t
reset
tran 1p $&tend 0 1p
meas tran tck when v(cks)=$&vh rise=1
meas tran tq when v(bb)=$&vlo fall=1
let tq_fall = tq - tck

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------

let clk_to_q_ps = 1e12*tq_rise
if tq_fall > tq_rise
  let clk_to_q_ps = 1e12*tq_fall
end
let resolve_ns = 1e9*res0
if res1 > res0
  let resolve_ns = 1e9*res1
end
let offset_ps      = coff[0]
let hysteresis_ps  = coff[1] - coff[0]
let offset_fast_ps = coff[2]
let offset_slow_ps = coff[3]
let edge_skew      = (coff[5] - coff[4])/30
let valid = cvalid[0]*cvalid[1]*cvalid[2]*cvalid[3]*cvalid[4]*cvalid[5]

if valid > 0
  echo "samp.offset_ps = $&offset_ps"
  echo "samp.hysteresis_ps = $&hysteresis_ps"
  echo "samp.offset_fast_ps = $&offset_fast_ps"
  echo "samp.offset_slow_ps = $&offset_slow_ps"
  echo "samp.edge_skew_ps_per_ps = $&edge_skew"
else
  echo "samp: decision point not bracketed"
end
if clean > 0
  echo "samp.resolve_ns = $&resolve_ns"
else
  echo "samp: output not settled within the reference period"
end
echo "samp.tau_ps = $&tau_ps"
echo "samp.clk_to_q_ps = $&clk_to_q_ps"
echo "samp.supply_ua = $&supply_ua"
rusage time
.endc

.end
