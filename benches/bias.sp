bias start-up from a supply ramp
* ------------------------------------------------------------------------
* bias.sp    ilcm_bias start-up from a supply ramp
* ------------------------------------------------------------------------

.option method=trap

* ------------------------------------------------------------------------
* Supply ramp
* ------------------------------------------------------------------------
.param ramp = 1u
Vdd     vdd   0     PWL(0 0 {ramp} {vdd})
Vsupply vdd   vddb  0

Xdut    vddb  0     vbn  vbp  ilcm_bias

* ------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------
* gate load of every mirror in the IP
Cvbn    vbn   0     2p
Cvbp    vbp   vdd   1p

* unit devices, drains at mid-rail
Emid    mid   0     vdd  0  0.5
Xunitn  dn    vbn   0    0    sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
Vunitn  mid   dn    0
Xunitp  dp    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vunitp  dp    mid   0

.control
set num_threads=1
tran 1n 4u 0 1n

* ------------------------------------------------------------------------
* Final values
* ------------------------------------------------------------------------
* A failed measure keeps its old value, so each one is seeded with a
* negative value and checked before use. The cell's branch current is
* read as the voltage across its resistor.
let unit_n_final = -1
let unit_p_final = -1
let supply_final = -1
let cell_final   = -1
meas tran unit_n_final avg i(vunitn)     from=3.5u to=4u
meas tran unit_p_final avg i(vunitp)     from=3.5u to=4u
meas tran supply_final avg i(vsupply)    from=3.5u to=4u
meas tran cell_final   avg v(xdut.nsrc)  from=3.5u to=4u
let ok = (unit_n_final gt 0) and (unit_p_final gt 0) and (supply_final gt 0) and (cell_final gt 0)

* ------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------
* The last sample outside the 5% band of each current over the whole run,
* so a current that leaves the band again late is still caught.
if ok
  let unit_n_out = abs(i(vunitn)    / unit_n_final - 1) gt 0.05
  let unit_p_out = abs(i(vunitp)    / unit_p_final - 1) gt 0.05
  let supply_out = abs(i(vsupply)   / supply_final - 1) gt 0.05
  let cell_out   = abs(v(xdut.nsrc) / cell_final   - 1) gt 0.05
  let last_n     = vecmax(time * unit_n_out)
  let last_p     = vecmax(time * unit_p_out)
  let last_s     = vecmax(time * supply_out)
  let last_c     = vecmax(time * cell_out)
  let settle_us  = max(max(last_n, last_p), max(last_s, last_c)) * 1e6
  let unit_n_ua  = unit_n_final * 1e6
  let unit_p_ua  = unit_p_final * 1e6
  let supply_ua  = supply_final * 1e6
  let cell_mv    = cell_final * 1e3
  let vbn_v      = v(vbn)[length(time) - 1]
  let vbp_v      = v(vbp)[length(time) - 1]
  print settle_us unit_n_ua unit_p_ua supply_ua cell_mv vbn_v vbp_v
else
  echo "bias: a final-value measure failed"
end
rusage time
.endc

.end
