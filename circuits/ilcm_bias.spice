* ------------------------------------------------------------------------
* ilcm_bias.spice    constant-gm bias cell with unit outputs
* ------------------------------------------------------------------------

.subckt ilcm_bias VDD VSS VBN VBP

* ------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------
* 25 uA a branch, K = 4, Rs about 2.9 kohm at tt. The nfet pair sits in
* moderate inversion so that XMNP, which shares ngate, stays saturated at
* VBP = 0.26 V (ff, 105 C, 1.71 V).

XMN1  ngate ngate VSS   VSS sky130_fd_pr__nfet_01v8 W=16   L=2  nf=4  ad=2.32  as=3.48  pd=17.16 ps=25.74  $ low Vov for XMNP headroom
XMN2  pgate ngate nsrc  VSS sky130_fd_pr__nfet_01v8 W=64   L=2  nf=16 ad=9.28  as=10.44 pd=68.64 ps=77.22  $ K = 4
XMP1  ngate pgate VDD   VDD sky130_fd_pr__pfet_01v8 W=24   L=2  nf=4  ad=3.48  as=5.22  pd=25.16 ps=37.74  $ Vsg 1.27 V leaves XMN2 0.4 V
XMP2  pgate pgate VDD   VDD sky130_fd_pr__pfet_01v8 W=24   L=2  nf=4  ad=3.48  as=5.22  pd=25.16 ps=37.74  $ matches XMP1
XRS   nsrc  VSS   VSS   sky130_fd_pr__res_high_po_1p41 L=11.35                                            $ trimmed for 50 uA units at tt

* ------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------
* While ngate is at zero, the long pfet pulls kick up and XMS1 drags pgate
* down. Once the cell runs, XMS2 holds kick below 35 mV at every corner,
* a full threshold under XMS1. Note that kick dips to about -0.3 V early
* in a supply ramp while XMS3's channel forms, so in a ramp the cell wakes
* near VDD = 1.3 V (tt), still well before the supply is within 5%.

XMS1  pgate kick  VSS   VSS sky130_fd_pr__nfet_01v8 W=1    L=1        ad=0.29  as=0.29  pd=2.58  ps=2.58   $ pulls pgate from VDD
XMS2  kick  ngate VSS   VSS sky130_fd_pr__nfet_01v8 W=1    L=1        ad=0.29  as=0.29  pd=2.58  ps=2.58   $ far stronger than XMS3
XMS3  kick  VSS   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20       ad=0.122 as=0.122 pd=1.42  ps=1.42   $ under 1 uA pull-up

* ------------------------------------------------------------------------
* Unit outputs
* ------------------------------------------------------------------------
* Each output is a diode of exactly the unit device, so a unit mirror
* copies it at any corner. The L=2 feeds carry twice the cell current.

XMPO  VBN   pgate VDD   VDD sky130_fd_pr__pfet_01v8 W=48   L=2  nf=8  ad=6.96  as=8.7   pd=50.32 ps=62.9   $ 2x XMP2
XMNO  VBN   VBN   VSS   VSS sky130_fd_pr__nfet_01v8 W=4    L=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit nfet
XMNP  VBP   ngate VSS   VSS sky130_fd_pr__nfet_01v8 W=33.1 L=2  nf=8  ad=4.8   as=6     pd=35.42 ps=44.28  $ 2x XMN1, trimmed for the pfet unit
XMPP  VBP   VBP   VDD   VDD sky130_fd_pr__pfet_01v8 W=8    L=1  nf=1  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ unit pfet

* ------------------------------------------------------------------------
* Decoupling and wiring
* ------------------------------------------------------------------------
XCN   VBN   VSS   sky130_fd_pr__cap_mim_m3_1 W=22 L=22                                                       $ about 1 pF
XCP   VBP   VDD   sky130_fd_pr__cap_mim_m3_1 W=22 L=22                                                       $ about 1 pF, to VDD so VBP follows the supply
CWN   ngate VSS   5f
CWP   pgate VSS   5f

.ends ilcm_bias
