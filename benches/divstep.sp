ilcm_div POL and SLIP testbench
* ------------------------------------------------------------------------
* divstep.sp    POL and SLIP steps, states reached, narrowest pulse
* ------------------------------------------------------------------------

.option method=trap
.param fin  = {16*fref_mhz*1e6}
.param tin  = {1/fin}
.param tref = {16*tin}

* ------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------

vdd   vdd   0     {vdd}
vtin  tinv  0     {tin}
xbias vdd   0     vbn   vbp   ilcm_bias
cwvbn vbn   0     20f
cwvbp vbp   0     10f

* ------------------------------------------------------------------------
* Tank-like drive and CKS0
* ------------------------------------------------------------------------
* 1.0 V differential peak around the centre tap, through 100 ohm per side,
* rising crossings on multiples of tin. CKS0 as in div.sp.

vtp   tp    0     sin(1.2  0.5 {fin} 0 0 0)
vtn   tn    0     sin(1.2 -0.5 {fin} 0 0 0)
rtp   tp    inp   100
rtn   tn    inn   100

vcs   cs1   0     pwl(0 {vdd/2} 0.5n {vdd/2} 0.56n 0)
vcp   cs2   cs1   pulse(0 {vdd} {8*tin-30p} 60p 60p {tref/2-60p} {tref})
rcs   cs2   cks0  50
ccs   cks0  0     20f

* ------------------------------------------------------------------------
* SLIP and POL from the logic
* ------------------------------------------------------------------------
* Eight SLIP pulses 18 tin apart, then 32 POL edges 12 tin apart, up and
* down at each of eight tank phases (k*tin/8), twice. The states after
* them cover all 32 positions when POL steps by one half period and SLIP
* by two.

vslp  slip0 0     pwl(0 0
+                     {(24+0/8)*tin} 0 {(24+0/8)*tin+100p} {vdd} {(24+0/8+6)*tin} {vdd} {(24+0/8+6)*tin+100p} 0
+                     {(42+1/8)*tin} 0 {(42+1/8)*tin+100p} {vdd} {(42+1/8+6)*tin} {vdd} {(42+1/8+6)*tin+100p} 0
+                     {(60+2/8)*tin} 0 {(60+2/8)*tin+100p} {vdd} {(60+2/8+6)*tin} {vdd} {(60+2/8+6)*tin+100p} 0
+                     {(78+3/8)*tin} 0 {(78+3/8)*tin+100p} {vdd} {(78+3/8+6)*tin} {vdd} {(78+3/8+6)*tin+100p} 0
+                     {(96+4/8)*tin} 0 {(96+4/8)*tin+100p} {vdd} {(96+4/8+6)*tin} {vdd} {(96+4/8+6)*tin+100p} 0
+                     {(114+5/8)*tin} 0 {(114+5/8)*tin+100p} {vdd} {(114+5/8+6)*tin} {vdd} {(114+5/8+6)*tin+100p} 0
+                     {(132+6/8)*tin} 0 {(132+6/8)*tin+100p} {vdd} {(132+6/8+6)*tin} {vdd} {(132+6/8+6)*tin+100p} 0
+                     {(150+7/8)*tin} 0 {(150+7/8)*tin+100p} {vdd} {(150+7/8+6)*tin} {vdd} {(150+7/8+6)*tin+100p} 0)
vpol  pol0  0     pwl(0 0
+                     {(168+0/8)*tin} 0 {(168+0/8)*tin+100p} {vdd}
+                     {(180+0/8)*tin} {vdd} {(180+0/8)*tin+100p} 0
+                     {(192+1/8)*tin} 0 {(192+1/8)*tin+100p} {vdd}
+                     {(204+1/8)*tin} {vdd} {(204+1/8)*tin+100p} 0
+                     {(216+2/8)*tin} 0 {(216+2/8)*tin+100p} {vdd}
+                     {(228+2/8)*tin} {vdd} {(228+2/8)*tin+100p} 0
+                     {(240+3/8)*tin} 0 {(240+3/8)*tin+100p} {vdd}
+                     {(252+3/8)*tin} {vdd} {(252+3/8)*tin+100p} 0
+                     {(264+4/8)*tin} 0 {(264+4/8)*tin+100p} {vdd}
+                     {(276+4/8)*tin} {vdd} {(276+4/8)*tin+100p} 0
+                     {(288+5/8)*tin} 0 {(288+5/8)*tin+100p} {vdd}
+                     {(300+5/8)*tin} {vdd} {(300+5/8)*tin+100p} 0
+                     {(312+6/8)*tin} 0 {(312+6/8)*tin+100p} {vdd}
+                     {(324+6/8)*tin} {vdd} {(324+6/8)*tin+100p} 0
+                     {(336+7/8)*tin} 0 {(336+7/8)*tin+100p} {vdd}
+                     {(348+7/8)*tin} {vdd} {(348+7/8)*tin+100p} 0
+                     {(360+0/8)*tin} 0 {(360+0/8)*tin+100p} {vdd}
+                     {(372+0/8)*tin} {vdd} {(372+0/8)*tin+100p} 0
+                     {(384+1/8)*tin} 0 {(384+1/8)*tin+100p} {vdd}
+                     {(396+1/8)*tin} {vdd} {(396+1/8)*tin+100p} 0
+                     {(408+2/8)*tin} 0 {(408+2/8)*tin+100p} {vdd}
+                     {(420+2/8)*tin} {vdd} {(420+2/8)*tin+100p} 0
+                     {(432+3/8)*tin} 0 {(432+3/8)*tin+100p} {vdd}
+                     {(444+3/8)*tin} {vdd} {(444+3/8)*tin+100p} 0
+                     {(456+4/8)*tin} 0 {(456+4/8)*tin+100p} {vdd}
+                     {(468+4/8)*tin} {vdd} {(468+4/8)*tin+100p} 0
+                     {(480+5/8)*tin} 0 {(480+5/8)*tin+100p} {vdd}
+                     {(492+5/8)*tin} {vdd} {(492+5/8)*tin+100p} 0
+                     {(504+6/8)*tin} 0 {(504+6/8)*tin+100p} {vdd}
+                     {(516+6/8)*tin} {vdd} {(516+6/8)*tin+100p} 0
+                     {(528+7/8)*tin} 0 {(528+7/8)*tin+100p} {vdd}
+                     {(540+7/8)*tin} {vdd} {(540+7/8)*tin+100p} 0)
rslp  slip0 slip  200
rpol  pol0  pol   200

* ------------------------------------------------------------------------
* Divider and its loads, as in the top level
* ------------------------------------------------------------------------

xdut  vdd   0     vbn   inp   inn   cks0  pol   slip  d16i  d16q  d64   cks   ilcm_div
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
let vh   = @vdd[dc]/2
let tend = 568*tin
tran 5p $&tend 0 5p

* ------------------------------------------------------------------------
* State after each event
* ------------------------------------------------------------------------
* The state is the D16I rising edge against the first one, in half tank
* periods, modulo 32. The first edge of D16I or D16Q after the event has
* settled is taken, less its nominal lag (D16Q 4 tin, falling edges 8 tin).

let t0 = 0
meas tran t0 when v(d16i)=vh rise=1 from=1n
let pos   = vector(41)
let state = vector(41)
let seen  = vector(32)
let pos[0] = t0
let seen[0] = 1
let n = 0
while n < 40
  if n < 8
    let te = (24 + 18*n + n/8)*tin
    let ws = te + 14*tin
  else
    let j  = n - 8
    let k  = floor(j/2) - 8*floor(j/16)
    let te = (168 + 12*j + k/8)*tin
    let ws = te + 8*tin
  end
  let ea = 1
  let eb = 1
  let ec = 1
  let ed = 1
  meas tran ea when v(d16i)=vh rise=1 from=$&ws
  meas tran eb when v(d16i)=vh fall=1 from=$&ws
  meas tran ec when v(d16q)=vh rise=1 from=$&ws
  meas tran ed when v(d16q)=vh fall=1 from=$&ws
  let e = ea
  let lag = 0
  if eb < e
    let e = eb
    let lag = 8*tin
  end
  if ec < e
    let e = ec
    let lag = 4*tin
  end
  if ed < e
    let e = ed
    let lag = 12*tin
  end
  let p = e - lag
  let s = floor((p - t0)/(tin/2) + 0.5)
  let s = s - 32*floor(s/32)
  let pos[n+1] = p
  let state[n+1] = s
  let seen[s] = 1
  let dstep = 1e12*(p - pos[n])
  echo "event $&n at $&te state $&s moved $&dstep ps"
  let n = n + 1
end
let states_reached = 0
let n = 0
while n < 32
  if seen[n] > 0
    let states_reached = states_reached + 1
  end
  let n = n + 1
end

* ------------------------------------------------------------------------
* Step sizes
* ------------------------------------------------------------------------
* Each step is the change of position, folded into half a reference
* period on either side. A negative step is an advance.

let slip_min = 1
let slip_max = -1
let pol_min  = 1
let pol_max  = -1
let n = 1
while n < 41
  let d = pos[n] - pos[n-1]
  let d = d - 16*tin*floor(d/(16*tin) + 0.5)
  if n < 9
    if d < slip_min
      let slip_min = d
    end
    if d > slip_max
      let slip_max = d
    end
  else
    if d < pol_min
      let pol_min = d
    end
    if d > pol_max
      let pol_max = d
    end
  end
  let n = n + 1
end

* ------------------------------------------------------------------------
* Narrowest pulse in the chain
* ------------------------------------------------------------------------
* Every crossing of the /2 output, its CMOS copy and the /4 after the
* first 5 ns. Each search stops a little before the end, so that no
* measure is expected to find nothing.

let vs    = v(xdut.slavep) - v(xdut.slaven)
let tstop = tend - 2n
let wslave = 1
let tslave = 0
let tc = 5n
let tp = 0
while tc < tstop
  let tp = tc
  let tc = tend
  meas tran tc when vs=0 cross=1 from=$&tp
  if tp > 5n
    if tc - tp < wslave
      let wslave = tc - tp
      let tslave = tp
    end
  end
  let tc = tc + 1p
end
let wdiv2 = 1
let tdiv2 = 0
let tc = 5n
let tp = 0
while tc < tstop
  let tp = tc
  let tc = tend
  meas tran tc when v(xdut.div2)=vh cross=1 from=$&tp
  if tp > 5n
    if tc - tp < wdiv2
      let wdiv2 = tc - tp
      let tdiv2 = tp
    end
  end
  let tc = tc + 1p
end
let wdiv4 = 1
let tdiv4 = 0
let tc = 5n
let tp = 0
while tc < tstop
  let tp = tc
  let tc = tend
  meas tran tc when v(xdut.div4)=vh cross=1 from=$&tp
  if tp > 5n
    if tc - tp < wdiv4
      let wdiv4 = tc - tp
      let tdiv4 = tp
    end
  end
  let tc = tc + 1p
end

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------

let nominal_ps     = 1e12*tin
let slave_pulse_ps = 1e12*wslave
let div2_pulse_ps  = 1e12*wdiv2
let div4_pulse_ps  = 1e12*wdiv4
let runt_min_ps    = slave_pulse_ps
if div2_pulse_ps < runt_min_ps
  let runt_min_ps = div2_pulse_ps
end
if div4_pulse_ps/2 < runt_min_ps
  let runt_min_ps = div4_pulse_ps/2
end
let runt_ratio     = runt_min_ps/nominal_ps
let pol_step_min_ps  = 1e12*pol_min
let pol_step_max_ps  = 1e12*pol_max
let slip_step_min_ps = 1e12*slip_min
let slip_step_max_ps = 1e12*slip_max
echo "states_reached = $&states_reached"
echo "pol_step_min_ps = $&pol_step_min_ps"
echo "pol_step_max_ps = $&pol_step_max_ps"
echo "slip_step_min_ps = $&slip_step_min_ps"
echo "slip_step_max_ps = $&slip_step_max_ps"
echo "nominal_ps = $&nominal_ps"
echo "slave_pulse_ps = $&slave_pulse_ps"
echo "div2_pulse_ps = $&div2_pulse_ps"
echo "div4_pulse_ps = $&div4_pulse_ps"
echo "runt_min_ps = $&runt_min_ps"
echo "runt_ratio = $&runt_ratio"
echo "narrowest pulses start at $&tslave (slave), $&tdiv2 (div2), $&tdiv4 (div4)"
rusage time
.endc

.end
