lane clock buffer testbench
* ------------------------------------------------------------------------
* buffer.sp    lane clock buffer testbench
* ------------------------------------------------------------------------

.include ../circuits/ilcm_bias.spice
.include ../circuits/ilcm_buf.spice

* ------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vmeas  vdd   vddb  0
XBIAS  vdd   0     vbn   vbp   ilcm_bias

* mirror gates of the other blocks
Cbn    vbn   0     2p
Cbp    vbp   vdd   1p

* ------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------
* 1.0 V differential peak around the 1.2 V centre tap, through 100 ohm a
* side for the tank's source impedance.
.param fout = {16*fref_mhz*1e6}
Vtp    tp    0     SIN(1.2  0.5 {fout})
Vtn    tn    0     SIN(1.2 -0.5 {fout})
Rtp    tp    inp   100
Rtn    tn    inn   100

* ------------------------------------------------------------------------
* Reference and mode
* ------------------------------------------------------------------------
* REFIN runs through the whole deck so that its edges are present while
* the normal-mode duty is read. BYP rises at 11.5 ns for the bypass check.
.param tref = {1/(fref_mhz*1e6)}
Vref   rs    0     PULSE(0 {vdd} 0.37n 60p 60p {tref/2-60p} {tref})
Rref   rs    refin 50
Cref   refin 0     20f
Vbyp   bs    0     PWL(0 0 11.5n 0 11.56n {vdd})
Rbyp   bs    byp   1k

* ------------------------------------------------------------------------
* Device and lane load
* ------------------------------------------------------------------------
XDUT   vddb  0  vbn  inp  inn  refin  byp  lanep  lanen  ilcm_buf
Clp    lanep 0     100f
Cln    lanen 0     100f

.option method=trap
.csparam vsup = {vdd}
.csparam fref = {fref_mhz}

.control
set num_threads=1
tran 1p 28n 0 2.5p

let vd = v(lanep) - v(lanen)
let ok = 1

* ------------------------------------------------------------------------
* Normal mode, ten lane cycles after 8 ns
* ------------------------------------------------------------------------
* Every measure starts from a sentinel, because a failed one keeps its
* previous value.
let ncyc = 10
let rises = vector(11)
let falls = vector(10)
let k = 1
while k <= ncyc + 1
  let tx = -1
  meas tran tx when vd=0 rise=$&k from=8n
  if tx < 0
    let ok = 0
  end
  let rises[k-1] = tx
  let k = k + 1
end
let tstart = rises[0]
let k = 1
while k <= ncyc
  let tx = -1
  meas tran tx when vd=0 fall=$&k from=$&tstart
  if tx < 0
    let ok = 0
  end
  let falls[k-1] = tx
  let k = k + 1
end

* edges must alternate, one lane cycle an input cycle
let tin = 1/(16*fref*1e6)
let high = 0
let k = 0
while k < ncyc
  let high = high + falls[k] - rises[k]
  if falls[k] <= rises[k]
    let ok = 0
  end
  if falls[k] >= rises[k+1]
    let ok = 0
  end
  if abs(rises[k+1] - rises[k] - tin) > 0.05*tin
    let ok = 0
  end
  let k = k + 1
end

let tstop = rises[ncyc]
let vmax = -1
let vmin = 1
let iavg = -1
meas tran vmax max vd from=$&tstart to=$&tstop
meas tran vmin min vd from=$&tstart to=$&tstop
meas tran iavg avg i(vmeas) from=$&tstart to=$&tstop
if vmax <= 0
  let ok = 0
end
if vmin >= 0
  let ok = 0
end
if iavg <= 0
  let ok = 0
end

let duty = 100*high/(tstop - tstart)
let swing = 1000*(vmax - vmin)/2
let supply = 1000*iavg

* ------------------------------------------------------------------------
* Bypass, lane against REFIN after 15 ns
* ------------------------------------------------------------------------
let vr = v(refin) - vsup/2
let r1 = -1
let r3 = -1
let l1 = -1
let l3 = -1
let bmax = -1
let bmin = 1
meas tran r1 when vr=0 rise=1 from=15n
meas tran r3 when vr=0 rise=3 from=15n
meas tran l1 when vd=0 rise=1 from=$&r1
meas tran l3 when vd=0 rise=3 from=$&r1
meas tran bmax max vd from=$&r1 to=$&r3
meas tran bmin min vd from=$&r1 to=$&r3
let bypass = 1
if r1 < 0 | r3 < 0 | l1 < 0 | l3 < 0
  let ok = 0
  let bypass = 0
end
if abs((l3 - l1)/(r3 - r1) - 1) > 0.02
  let bypass = 0
end
if l1 - r1 > 0.5n
  let bypass = 0
end
if bmax < 0.2 | bmin > -0.2
  let bypass = 0
end

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------
let delay = 1e12*(l1 - r1)
if ok
  echo "duty_pct = $&duty"
  echo "swing_mv = $&swing"
  echo "supply_ma = $&supply"
  echo "bypass_ok = $&bypass"
  echo "bypass_delay_ps = $&delay"
else
  echo "buffer: a measure failed, no figures"
end
rusage time
.endc

.end
