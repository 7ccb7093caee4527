* inj.sp    injection pulse generator testbench
* ------------------------------------------------------------------------

.option method=trap

* ------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------
* The DUT has its own supply, so supply_ua holds its current alone. Levels
* and the reference period come from sources, so each corner reads its own.
* The bias cell runs from the other supply.

.param tref = {1u/fref_mhz}

Vdd      vdd     0       {vdd}
Vaux     aux     0       {vdd}
Vhalf    lvl50   0       {vdd/2}
Vlow     lvl20   0       {0.2*vdd}
Vhigh    lvl80   0       {0.8*vdd}
Vper     period  0       {tref}

Xbias    aux     0       vbn     vbp     ilcm_bias

* ------------------------------------------------------------------------
* Reference and enable
* ------------------------------------------------------------------------
* 50 ohm source with 60 ps edges into the 100 fF pad. The first rising
* edge is at half a period. Injection is disabled for the last two periods.

Vsrc     src     0       pulse(0 {vdd} {0.5*tref} 60p 60p {0.5*tref-60p} {tref})
Rsrc     src     ref     50
Cpad     ref     0       100f
Ven      en      0       pwl(0 {vdd} {8*tref} {vdd} {8*tref+100p} 0)

* ------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------

Xdut     vdd 0 vbn vbp ref en ct vpw inj cks0 ck4 ilcm_inj

* Injection switch of the core at the crossing, with its wire. CT and the
* p-well stand at their levels in the core, one LVT Vgs below VDD and 0.7 of
* that.
Vct      ct      0       {vdd-0.73}
Vpw      vpw     0       {0.7*(vdd-0.73)}
Xsw      ct      inj     ct      vpw     sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2 as=2 pd=9 ps=9
Cinj     inj     0       8f

* divider replica input: two TSPC-stage gates
Xl1n     l1      cks0    0       0       sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl1p     l1      cks0    aux     aux     sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl2n     l2      cks0    0       0       sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl2p     l2      cks0    aux     aux     sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ccks     cks0    0       2f

* logic clock tree
Cck4     ck4     0       20f

.control
set num_threads=1
tran 1p 41.1n 0 1.25p

* ------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------
* The pulse is read on the fifth reference edge, with every node settled.
* A measure that fails leaves its vector undefined, so the echo below it
* raises an error and the run is void.

let v50 = v(lvl50)[0]
let v20 = v(lvl20)[0]
let v80 = v(lvl80)[0]
let tp  = v(period)[0]
let t4  = 4.5*tp
let t8  = 8.5*tp
let t10 = 10*tp
let t3  = 3*tp
let t7  = 7*tp

meas tran inj_up   when v(inj)=$&v50  rise=1 td=$&t4
meas tran inj_dn   when v(inj)=$&v50  fall=1 td=$&t4
meas tran cks_up   when v(cks0)=$&v50 rise=1 td=$&t4
meas tran cks_dn   when v(cks0)=$&v50 fall=1 td=$&t4
meas tran inj_tr   trig v(inj) val=$&v20 rise=1 td=$&t4 targ v(inj) val=$&v80 rise=1 td=$&t4
meas tran inj_tf   trig v(inj) val=$&v80 fall=1 td=$&t4 targ v(inj) val=$&v20 fall=1 td=$&t4
meas tran inj_top  max v(inj) from=$&t4 to=$&t8
meas tran inj_off  max v(inj) from=$&t8 to=$&t10
meas tran ck4_1    when v(ck4)=$&v50 rise=1 td=$&tp
meas tran ck4_2    when v(ck4)=$&v50 rise=2 td=$&tp
meas tran idd      avg i(vdd) from=$&t3 to=$&t7

* driver nodes against the rails
meas tran drive_lo min v(inj) from=$&t3 to=$&t7
meas tran drive_hi max v(inj) from=$&t3 to=$&t7
meas tran en_lo    min v(xdut.early_n) from=$&t3 to=$&t7
meas tran en_hi    max v(xdut.early_n) from=$&t3 to=$&t7
meas tran late_lo  min v(xdut.late) from=$&t3 to=$&t7
meas tran late_hi  max v(xdut.late) from=$&t3 to=$&t7

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------

let width  = (inj_dn - inj_up)*1e12
let offset = (cks_up - inj_up - 0.5*(inj_dn - inj_up))*1e12
let rise   = inj_tr*1e12
let fall   = inj_tf*1e12
let top    = inj_top
let off_mv = inj_off*1e3
let lag    = (inj_up - t4)*1e12
let duty   = 100*(cks_dn - cks_up)/tp
let ck4    = 1e-6/(ck4_2 - ck4_1)
let supply = -idd*1e6
let lowest = drive_lo
if en_lo lt lowest
  let lowest = en_lo
end
if late_lo lt lowest
  let lowest = late_lo
end
let highest = drive_hi
if en_hi gt highest
  let highest = en_hi
end
if late_hi gt highest
  let highest = late_hi
end
let under  = -1000*lowest
let over   = 1000*(highest - v(vdd)[0])

echo "width_ps = $&width"
echo "cks0_offset_ps = $&offset"
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "top_v = $&top"
echo "disabled_mv = $&off_mv"
echo "delay_ps = $&lag"
echo "cks0_duty_pct = $&duty"
echo "ck4_mhz = $&ck4"
echo "supply_ua = $&supply"
echo "driver_under_mv = $&under"
echo "driver_over_mv = $&over"
rusage time
.endc

.end
