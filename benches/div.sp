ilcm_div testbench
* ------------------------------------------------------------------------
* div.sp    divider ratios, CKS offset, supply, frequency limit
* ------------------------------------------------------------------------

.option method=trap
.param fin  = {16*fref_mhz*1e6}
.param tin  = {1/fin}
.param tref = {16*tin}

* ------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------
* The divider has its own source, so that its current reads alone.

vdd   vdd   0     {vdd}
vddd  vddd  0     {vdd}
vtin  tinv  0     {tin}
xbias vdd   0     vbn   vbp   ilcm_bias
cwvbn vbn   0     20f
cwvbp vbp   0     10f

* ------------------------------------------------------------------------
* Tank-like drive
* ------------------------------------------------------------------------
* 1.0 V differential peak around the centre tap, through 100 ohm per side.
* The tank runs at fin for 36 ns, with its rising crossings on multiples of
* tin, then steps from 4.8 to 7.6 GHz by 400 MHz every 5 ns with its phase
* continuous, so the frequency limit needs no second operating point.

.param twopi = 6.283185307179586
.param tstep = 5e-9
.param ph0   = {twopi*fin*36e-9}
.param ph1   = {ph0 + twopi*4.8e9*tstep}
.param ph2   = {ph1 + twopi*5.2e9*tstep}
.param ph3   = {ph2 + twopi*5.6e9*tstep}
.param ph4   = {ph3 + twopi*6.0e9*tstep}
.param ph5   = {ph4 + twopi*6.4e9*tstep}
.param ph6   = {ph5 + twopi*6.8e9*tstep}
.param ph7   = {ph6 + twopi*7.2e9*tstep}
.param ph8   = {ph7 + twopi*7.6e9*tstep}

vph   phase 0     pwl(0 0 36n {ph0} 41n {ph1} 46n {ph2} 51n {ph3} 56n {ph4}
+                     61n {ph5} 66n {ph6} 71n {ph7} 76n {ph8})
btp   tp    0     v = 1.2 + 0.5*sin(v(phase))
btn   tn    0     v = 1.2 - 0.5*sin(v(phase))
rtp   tp    inp   100
rtn   tn    inn   100

* ------------------------------------------------------------------------
* CKS0, 60 ps edges through 50 ohm
* ------------------------------------------------------------------------
* The source starts at mid-rail and steps to zero before the first edge, so
* the replica's AC coupling starts at its settled charge. The rising edges
* are centred on tank crossings.

vcs   cs1   0     pwl(0 {vdd/2} 0.5n {vdd/2} 0.56n 0)
vcp   cs2   cs1   pulse(0 {vdd} {8*tin-30p} 60p 60p {tref/2-60p} {tref})
rcs   cs2   cks0  50
ccs   cks0  0     20f

* ------------------------------------------------------------------------
* Divider and its loads, as in the top level
* ------------------------------------------------------------------------
* CKS clocks both samplers, D16I feeds one D pin and the dummy clock pin.

vpol  pol   0     0
vslp  slip  0     0
xdut  vddd  0     vbn   inp   inn   cks0  pol   slip  d16i  d16q  d64   cks   ilcm_div
xsmi  vdd   0     cks   d16i  bbi   ilcm_samp
xsmq  vdd   0     cks   d16q  bbq   ilcm_samp
xsmd  vdd   0     d16i  0     bbd   ilcm_samp
cwcks cks   0     4f
cwi   d16i  0     4f
cwq   d16q  0     2f
cw64  d64   0     10f
cbbi  bbi   0     10f
cbbq  bbq   0     10f

* ------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------
* The /2 sits at its balanced point in DC, which leaves slipclk and the
* swap logic at mid-rail, and the operating point then falls back to a
* slow transient. These nodesets give the logic the state of POL and SLIP
* low.

.nodeset v(xdut.polx)=1.8 v(xdut.polsync)=0 v(xdut.slipx)=1.8 v(xdut.slipsync)=0
+        v(xdut.slip3)=1.8 v(xdut.slip4)=0 v(xdut.slipend)=1.8 v(xdut.slipactb)=1.8
+        v(xdut.slipact)=0 v(xdut.poldlyb)=1.8 v(xdut.poldly)=0 v(xdut.polswapb)=1.8
+        v(xdut.swapd1)=0 v(xdut.swapd2)=1.8 v(xdut.swapd3)=0 v(xdut.swapd)=1.8
+        v(xdut.pola)=0 v(xdut.polb)=1.8

.control
set num_threads=1

let tin  = @vtin[dc]
let tref = 16*tin
let vh   = @vdd[dc]/2
tran 2.5p 76n 0 2.5p
let vx = v(inp) - v(inn)

* ------------------------------------------------------------------------
* Ratios
* ------------------------------------------------------------------------
* The second D64 edge falls before the frequency steps begin at 36 ns.

let t16a = 0
let t16b = 0
let t64a = 0
let t64b = 0
let tqa  = 0
meas tran t16a when v(d16i)=vh rise=1 from=24n
meas tran t16b when v(d16i)=vh rise=2 from=24n
meas tran t64a when v(d64)=vh rise=1 from=4n
meas tran t64b when v(d64)=vh rise=2 from=4n
meas tran tqa  when v(d16q)=vh rise=1 from=$&t16a
let f16_mhz     = 1e-6/(t16b - t16a)
let f64_mhz     = 1e-6/(t64b - t64a)
let d16q_lag_ps = 1e12*(tqa - t16a)

* ------------------------------------------------------------------------
* CKS offset
* ------------------------------------------------------------------------
* D16I's delay from the tank crossing that starts it, found stage by stage,
* less CKS's delay from the CKS0 edge before it.

let vc  = v(xdut.clkp) - v(xdut.clkn)
let vs  = v(xdut.slavep) - v(xdut.slaven)
let tw4 = 0
let tw2 = 0
let tws = 0
let twc = 0
let tx  = 0
let tk  = 0
let tk0 = 0
meas tran tw4 when v(xdut.div4)=vh rise=last to=$&t16b
meas tran tw2 when v(xdut.div2)=vh rise=last to=$&tw4
meas tran tws when vs=0 rise=last to=$&tw2
meas tran twc when vc=0 rise=last to=$&tws
meas tran tx  when vx=0 rise=last to=$&twc
meas tran tk  when v(cks)=vh rise=1 from=$&t16a
meas tran tk0 when v(cks0)=vh rise=last to=$&tk
let div_delay_ps  = 1e12*(t16b - tx)
let cks_delay_ps  = 1e12*(tk - tk0)
let cks_offset_ps = div_delay_ps - cks_delay_ps

* the same split by stage
let rc  = v(xdut.repclkp) - v(xdut.repclkn)
let rq  = v(xdut.repp) - v(xdut.repn)
let rw4 = 0
let rw2 = 0
let rws = 0
let rwc = 0
meas tran rw4 when v(xdut.repdiv4)=vh rise=last to=$&tk
meas tran rw2 when v(xdut.repdiv2)=vh rise=last to=$&rw4
meas tran rws when rq=0 rise=last to=$&rw2
meas tran rwc when rc=0 rise=last to=$&rws
let sd1 = 1e12*((twc - tx) - (rwc - tk0))
let sd2 = 1e12*((tws - twc) - (rws - rwc))
let sd3 = 1e12*((tw2 - tws) - (rw2 - rws))
let sd4 = 1e12*((tw4 - tw2) - (rw4 - rw2))
let sd5 = 1e12*((t16b - tw4) - (tk - rw4))
echo "stage mismatch in ps, clock $&sd1 latch $&sd2 converter $&sd3 first flip-flop $&sd4 retime $&sd5"

* supply over two reference periods
let ts1 = 24n
let ts2 = 24n + 2*tref
meas tran iavg avg i(vddd) from=$&ts1 to=$&ts2
let supply_ua = -1e6*iavg

* ------------------------------------------------------------------------
* Highest input frequency
* ------------------------------------------------------------------------
* A step passes when three /4 periods and two /8 periods after its first
* 1.2 ns are within 3% of their ideal. That clears the 1% by which the /8
* period alternates with the direction of the next stage, and stays well
* under one missed edge. fmax is the last step before the first failure.
* Each measure starts from a failing value, because a measure that finds
* nothing keeps the old one, and ta to tg are expected to find nothing
* above the limit.

let fpass = 0
let ffail = 0
let k = 0
while k < 8
  let fk = 4.8e9 + k*0.4e9
  let t0 = 36n + k*5n + 1.2n
  let ta = 0
  let tb = 1
  let tc = 3
  let td = 6
  let te = 0
  let tf = 1
  let tg = 3
  meas tran ta when v(xdut.div4)=vh rise=1 from=$&t0
  meas tran tb when v(xdut.div4)=vh rise=2 from=$&t0
  meas tran tc when v(xdut.div4)=vh rise=3 from=$&t0
  meas tran td when v(xdut.div4)=vh rise=4 from=$&t0
  meas tran te when v(xdut.div8)=vh rise=1 from=$&t0
  meas tran tf when v(xdut.div8)=vh rise=2 from=$&t0
  meas tran tg when v(xdut.div8)=vh rise=3 from=$&t0
  let t4 = 4/fk
  let t8 = 8/fk
  let e4 = abs(tb - ta - t4)
  if abs(tc - tb - t4) > e4
    let e4 = abs(tc - tb - t4)
  end
  if abs(td - tc - t4) > e4
    let e4 = abs(td - tc - t4)
  end
  let e8 = abs(tf - te - t8)
  if abs(tg - tf - t8) > e8
    let e8 = abs(tg - tf - t8)
  end
  let emax = e4/t4
  if e8/t8 > emax
    let emax = e8/t8
  end
  echo "fmax sweep: $&fk Hz, worst period error $&emax"
  if emax < 0.03
    if ffail = 0
      let fpass = fk
    end
  else
    let ffail = fk
  end
  let k = k + 1
end
let fmax_ghz = fpass/1e9

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------

echo "f16_mhz = $&f16_mhz"
echo "f64_mhz = $&f64_mhz"
echo "d16q_lag_ps = $&d16q_lag_ps"
echo "delay_ps = $&div_delay_ps"
echo "cks_delay_ps = $&cks_delay_ps"
echo "cks_offset_ps = $&cks_offset_ps"
echo "supply_ua = $&supply_ua"
echo "fmax_ghz = $&fmax_ghz"
rusage time
.endc

.end
