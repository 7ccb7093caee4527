* ------------------------------------------------------------------------
* ilcm_buf.spice    lane clock buffer, two CML stages
* ------------------------------------------------------------------------

.subckt ilcm_buf VDD VSS VBN INP INN REFIN BYP LANEP LANEN

* ------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------
* The series resistor and the tails' own 360 um^2 of gate filter the
* 8 GHz tail ripple before it reaches the shared VBN line.
XRB    VBN    vbnf   VSS    sky130_fd_pr__res_high_po_0p35 l=4.0
XT1    tail1  vbnf   VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=1 nf=30 ad=17.4 as=18.6 pd=129  ps=137   $ 30 x 50 uA
XT2    tail2  vbnf   VSS VSS sky130_fd_pr__nfet_01v8 W=240 L=1 nf=60 ad=34.8 as=35.4 pd=257  ps=266   $ 60 x 50 uA

* ------------------------------------------------------------------------
* Mode select
* ------------------------------------------------------------------------
XI1P   bypb   BYP    VDD VDD sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N   bypb   BYP    VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XI2P   byps   bypb   VDD VDD sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N   byps   bypb   VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* reference complement
XI3P   refb   REFIN  VDD VDD sky130_fd_pr__pfet_01v8 W=2   L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3N   refb   REFIN  VSS VSS sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Both reference gates are held low in normal mode (NOR with bypb), so
* REFIN edges reach the first stage only through a gated-off pair.
XG1P1  g1m    bypb   VDD VDD sky130_fd_pr__pfet_01v8 W=4   L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1P2  refg   refb   g1m VDD sky130_fd_pr__pfet_01v8 W=4   L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1N1  refg   bypb   VSS VSS sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1N2  refg   refb   VSS VSS sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XG2P1  g2m    bypb   VDD VDD sky130_fd_pr__pfet_01v8 W=4   L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG2P2  refgb  REFIN  g2m VDD sky130_fd_pr__pfet_01v8 W=4   L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG2N1  refgb  bypb   VSS VSS sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2N2  refgb  REFIN  VSS VSS sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------
* The tank pair is AC coupled and biased at 0.75 VDD. Fed straight from
* the centre tap (VDD - Vsg), the stage 1 tail fell into triode at ss and
* lost a quarter of its current.
XRC1   VDD    vcm    VSS    sky130_fd_pr__res_high_po_0p35 l=17.45
XRC2   vcm    vcm2   VSS    sky130_fd_pr__res_high_po_0p35 l=17.45
XRC3   vcm2   vcm3   VSS    sky130_fd_pr__res_high_po_0p35 l=17.45
XRC4   vcm3   VSS    VSS    sky130_fd_pr__res_high_po_0p35 l=17.45
XCCM   vcm    VSS           sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* 128 fF against 15 fF of gate, 56 MHz high-pass with 20 kohm
XCP    gp     INP           sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCN    gn     INN           sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRGP   vcm    gp     VSS    sky130_fd_pr__res_high_po_0p35 l=17.45
XRGN   vcm    gn     VSS    sky130_fd_pr__res_high_po_0p35 l=17.45

* bottom plate and wire, tank side
CBP    INP    VSS    4f
CBN    INN    VSS    4f

* ------------------------------------------------------------------------
* Stage 1, tank and reference mux
* ------------------------------------------------------------------------
* Tank pair. Each tank node sees 15 fF (coupling, gate and plate). The
* pair's sigma(dVt) of 7 mV moves the duty 0.26% rms, the largest share
* of the total. Doubling L would bring that to about 0.18% but take the
* tank load past 20 fF, and the duty limit is already about 7 sigma
* away, so the short pair stays.
XM1A   s1n    gp     cs1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XM1B   s1p    gn     cs1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* reference pair
XM2A   s1n    refg   cs2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2B   s1p    refgb  cs2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail steering, 50 mV drop at 1.5 mA
XS1    cs1    bypb   tail1 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
XS2    cs2    byps   tail1 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9

* 420 ohm, 0.6 V a side to switch stage 2 fully
XR1A   VDD    s1p    VSS    sky130_fd_pr__res_high_po_2p85 l=2.55
XR1B   VDD    s1n    VSS    sky130_fd_pr__res_high_po_2p85 l=2.55

* wire
CW1A   s1p    VSS    3f
CW1B   s1n    VSS    3f

* ------------------------------------------------------------------------
* Stage 2, lane driver
* ------------------------------------------------------------------------
* W=20 switches the whole 3 mA with the 0.6 V from stage 1 and keeps
* the gate load on stage 1 near 30 fF.
XM3A   LANEN  s1p    tail2 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=22.3 ps=33.5
XM3B   LANEP  s1n    tail2 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=22.3 ps=33.5

* 200 ohm, 25 ps with the 100 fF lane
XR2A   VDD    LANEP  VSS    sky130_fd_pr__res_high_po_5p73 l=2.35
XR2B   VDD    LANEN  VSS    sky130_fd_pr__res_high_po_5p73 l=2.35

* wire
CW2A   LANEP  VSS    5f
CW2B   LANEN  VSS    5f

.ends ilcm_buf
