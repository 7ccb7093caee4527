* ------------------------------------------------------------------------
* ilcm_samp.spice    StrongARM phase sampler with SR output latch
* ------------------------------------------------------------------------

.subckt ilcm_samp VDD VSS CKS D BB

* ------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------
* The D path repeats both stages, so the edge rates of CKS and D enter the
* decision in the same way. Only rising edges are timed, hence the skewed
* ratios.

* input stage
XC1N ckb  CKS  VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3    nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ threshold mismatch vs 5 fF pin
XC1P ckb  CKS  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ falling edge not timed

* drives tail, bridge and precharge
XC2N clk  ckb  VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ precharge edge not timed
XC2P clk  ckb  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8    nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16 $ sharp clk edge

* ------------------------------------------------------------------------
* D and its complement
* ------------------------------------------------------------------------
* The latch decides about 25 ps after clk rises, and that delay follows
* the NMOS stack's on-resistance more than any inverter's. The pass device
* repeats it in the D path. The gate load on dn1 stands in for the second
* stage, which XPS partly hides, so that both first stages answer their
* input edges alike. The keeper restores dn1b to VDD while D is low, which
* the pass device alone would leave a threshold short.

XD1N dn1  D    VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3    nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ as XC1N
XD1P dn1  D    VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XC1P
XDLN VSS  dn1  VSS  VSS sky130_fd_pr__nfet_01v8 L=0.5  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ matches XD1 load to XC1
XDLP VDD  dn1  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.5  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ matches XD1 load to XC1
XPS  dn1b VDD  dn1  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sets the D delay
XKP  dn1b dp   VDD  VDD sky130_fd_pr__pfet_01v8 L=0.5  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak, loses to XPS
XD2N dp   dn1b VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ as XC2N
XD2P dp   dn1b VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8    nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16 $ as XC2P
XD3N dn   dp   VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3    nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ timed edge of dn
XD3P dn   dp   VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ rising dn not timed

* ------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------

XT   tail clk  VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6    nf=2 ad=0.87   as=1.74   pd=6.58  ps=13.16 $ short integration
XI1  x1   dp   tail VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4    nf=2 ad=0.58   as=1.16   pd=4.58  ps=9.16  $ low input mismatch
XI2  x2   dn   tail VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4    nf=2 ad=0.58   as=1.16   pd=4.58  ps=9.16  $ low input mismatch

* Once D has passed, one input device is off. The bridge gives the latch a
* path to the tail on either side, so a decision that leans against the
* input still completes instead of hanging for over a nanosecond.
XBR  x1   clk  x2   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ finishes a late decision

* cross-coupled pair
XN1  op   on   x1   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3    nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ latch mismatch
XN2  on   op   x2   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3    nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ latch mismatch
XP1  op   on   VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ restores the high side
XP2  on   op   VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ restores the high side

* Precharge of every stack node, so each decision starts from the same
* state whatever the clock's low time and the previous decision. Left
* floating, x1, x2 and tail moved the decision by 5 ps between the first
* edge and a running clock.
XR1  op   clk  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 2 ns to precharge
XR2  on   clk  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 2 ns to precharge
XR3  x1   clk  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 2 ns to precharge
XR4  x2   clk  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 2 ns to precharge
XR5  tail clk  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 2 ns to precharge

* ------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------
* Inverters isolate op and on from the latch, whose gate loads change with
* its state and would otherwise give a decision hysteresis of over 2 ps.
* Their low threshold keeps them quiet through the common-mode dip.

XS1N set  op   VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ low threshold
XS1P set  op   VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ low threshold
XS2N rst  on   VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ low threshold
XS2P rst  on   VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ low threshold

* q = nor(rst, qn), qn = nor(set, q)
XA1P sa   rst  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ series pull-up
XA2P q    qn   sa   VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ series pull-up
XA1N q    rst  VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ light load
XA2N q    qn   VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ light load
XB1P sb   set  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ series pull-up
XB2P qn   q    sb   VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ series pull-up
XB1N qn   set  VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ light load
XB2N qn   q    VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ light load

* output driver
XON  BB   qn   VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ 10 fF of logic input
XOP  BB   qn   VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 10 fF of logic input

* ------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------

Cwclk clk  VSS  1f
Cwdp  dp   VSS  0.5f
Cwdn  dn   VSS  0.5f

.ends ilcm_samp
