ilcm_div testbench
* ------------------------------------------------------------------------
* div.sp    divider ratios, POL and SLIP steps, CKS match, limit
* ------------------------------------------------------------------------

.option method=trap
.param fin  = {16*fref_mhz*1e6}
.param tin  = {1/fin}
.param tref = {16*tin}

* ------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------
* The divider alone is fed from vdd, so its current reads on one source.

vdd   vdd   0     {vdd}
vbias vddb  0     {vdd}
ibn   vddb  vbn   50u
xmb   vbn   vbn   0     0     sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------
* Tank-like drive
* ------------------------------------------------------------------------
* 1.0 V differential peak around the centre tap, through 100 ohm per side.
* The rising crossing of inp - inn falls on multiples of tin.

vtp   tp    0     sin(1.2  0.5 {fin} 0 0 0)
vtn   tn    0     sin(1.2 -0.5 {fin} 0 0 0)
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
* POL and SLIP from the logic
* ------------------------------------------------------------------------

.param tpol  = 44n
.param tslip = 60n
vpol  pol0  0     pwl(0 0 {tpol} 0 {tpol+100p} {vdd})
vslp  slip0 0     pwl(0 0 {tslip} 0 {tslip+100p} {vdd} {tslip+4n} {vdd} {tslip+4.1n} 0)
rpol  pol0  pol   200
rslp  slip0 slip  200

* ------------------------------------------------------------------------
* Divider and its loads
* ------------------------------------------------------------------------
* D16I and D16Q each drive a sampler input (5 fF) and 5 fF of wire.

xdut  vdd 0 vbn inp inn cks0 pol slip d16i d16q d64 cks ilcm_div
cli   d16i  0     10f
clq   d16q  0     10f
cl64  d64   0     10f
clk   cks   0     10f

.control
set num_threads=1

* ------------------------------------------------------------------------
* Nominal run: ratios, CKS match, POL and SLIP
* ------------------------------------------------------------------------

tran 2.5p 80n 0 2.5p
let vh = mean(v(vdd))/2
let vx   = v(inp) - v(inn)
meas tran tx1 when vx=0 rise=1 from=10n
meas tran tx2 when vx=0 rise=17 from=10n
let tref = tx2 - tx1

* /16 and /64 periods
meas tran t16a when v(d16i)=vh rise=1 from=20n
meas tran t16b when v(d16i)=vh rise=2 from=20n
let f16_mhz = 1e-6/(t16b - t16a)
meas tran t64a when v(d64)=vh rise=1 from=8n
meas tran t64b when v(d64)=vh rise=2 from=8n
let f64_mhz = 1e-6/(t64b - t64a)

* D16Q lag
meas tran tqa when v(d16q)=vh rise=1 from=$&t16a
let d16q_lag_ps = 1e12*(tqa - t16a)

* divider delay, walked back stage by stage from a D16I edge
meas tran tc4 when v(xdut.c4)=vh rise=last to=$&t16b
meas tran tc2 when v(xdut.c2)=vh rise=last to=$&tc4
let vs = v(xdut.sqp) - v(xdut.sqn)
meas tran tsq when vs=0 rise=last to=$&tc2
meas tran tx  when vx=0 rise=last to=$&tsq
let div_delay_ps = 1e12*(t16b - tx)

* CKS delay from the CKS0 edge before it
meas tran tk   when v(cks)=vh rise=1 from=$&t16a
meas tran tk0  when v(cks0)=vh rise=last to=$&tk
let cks_delay_ps = 1e12*(tk - tk0)
let cks_mismatch_ps = cks_delay_ps - div_delay_ps

* supply over two reference periods
meas tran iavg avg i(vdd) from=24n to=32n
let supply_ua = -1e6*iavg

* POL step on the D16I edge
meas tran tpb when v(d16i)=vh rise=last to=44n
meas tran tpa when v(d16i)=vh rise=1 from=52n
let npol = floor((tpa - tpb)/tref + 0.5)
let pol_shift_ps = 1e12*(tpa - tpb - npol*tref)

* SLIP step on the D16I edge
meas tran tsb when v(d16i)=vh rise=last to=60n
meas tran tsa when v(d16i)=vh rise=1 from=70n
let nslip = floor((tsa - tsb)/tref + 0.5)
let slip_shift_ps = 1e12*(tsa - tsb - nslip*tref)

echo "div.f16_mhz = $&f16_mhz"
echo "div.f64_mhz = $&f64_mhz"
echo "div.d16q_lag_ps = $&d16q_lag_ps"
echo "div.delay_ps = $&div_delay_ps"
echo "div.cks_delay_ps = $&cks_delay_ps"
echo "div.cks_mismatch_ps = $&cks_mismatch_ps"
echo "div.pol_shift_ps = $&pol_shift_ps"
echo "div.slip_shift_ps = $&slip_shift_ps"
echo "div.supply_ua = $&supply_ua"

* ------------------------------------------------------------------------
* Highest input frequency
* ------------------------------------------------------------------------
* Steps of 400 MHz up from 4.4 GHz to the first failure, then halvings down
* to 50 MHz. A point passes when three /4 periods and one /16 period after
* 4 ns are within 3% of their ideal, which clears the 1% that loading
* by the toggling next stage leaves and is well under one missed edge.
* Loop state is kept in shell variables, because each tran opens a new
* plot. Each measure starts from a failing value, because a measure that
* finds nothing keeps the old one.

set fpass = 0
set ffail = 0
set ftry  = 4.4e9
set fstep = 0.4e9
set done  = 0
repeat 14
  let dn = $done
  if dn = 0
    alterparam fin = $ftry
    reset
    let ftry = $ftry
    let tmax = 0.02/ftry
    tran $&tmax 12n 0 $&tmax

    let ftry  = $ftry
    let fstep = $fstep
    let fpass = $fpass
    let ffail = $ffail
    let vh = mean(v(vdd))/2
    let ta = 0
    let tb = 1
    let tc = 3
    let td = 6
    let te = 0
    let tf = 1
    meas tran ta when v(xdut.c4)=vh rise=1 from=4n
    meas tran tb when v(xdut.c4)=vh rise=2 from=4n
    meas tran tc when v(xdut.c4)=vh rise=3 from=4n
    meas tran td when v(xdut.c4)=vh rise=4 from=4n
    meas tran te when v(d16i)=vh rise=1 from=4n
    meas tran tf when v(d16i)=vh rise=2 from=4n
    let tn   = 4/ftry
    let emax = max(abs(tb-ta-tn), max(abs(tc-tb-tn), abs(td-tc-tn)))/tn
    let emax = max(emax, abs(tf-te-4*tn)/(4*tn))
    echo "fmax sweep: $&ftry Hz, worst period error $&emax"
    if emax < 0.03
      let fpass = ftry
    else
      let ffail = ftry
    end
    if ffail = 0
      let ftry = ftry + fstep
    else
      let fstep = fstep/2
      let ftry = fpass + fstep
    end
    if fstep < 0.1e9
      set done = 1
    end
    set ftry  = $&ftry
    set fstep = $&fstep
    set fpass = $&fpass
    set ffail = $&ffail
  end
end
let fmax_ghz = $fpass/1e9
echo "div.fmax_ghz = $&fmax_ghz"
rusage time
.endc

.end
