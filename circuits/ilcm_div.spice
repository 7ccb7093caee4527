* ------------------------------------------------------------------------
* ilcm_div.spice    tank divider, /16 and /64, sampler clock replica
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* CML latch
* ------------------------------------------------------------------------
* HP/HN drive the hold pair. A latch ties them to QP/QN. The replica holds
* them at fixed levels, so that every CKS0 edge repeats one transition.

.subckt ilcm_div_cml VDD VSS VBN CKT CKH DP DN HP HN QP QN

* tail
XMT    tail     VBN      VSS      VSS  sky130_fd_pr__nfet_01v8     L=1    W=12   nf=3 ad=2.32  as=2.32  pd=17.16 ps=17.16 ; 150 uA, three VBN units

* clock pair
XMC1   trackcom CKT      tail     VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3    nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16 ; LVT keeps the tail above 0.45 V at ss
XMC2   holdcom  CKH      tail     VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3    nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16 ; as XMC1

* track and hold pairs
XMD1   QN       DP       trackcom VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.25 nf=1 ad=0.652 as=0.652 pd=5.08  ps=5.08 ; LVT, fully switched by the 0.48 V swing
XMD2   QP       DN       trackcom VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.25 nf=1 ad=0.652 as=0.652 pd=5.08  ps=5.08 ; as XMD1
XMH1   QN       HP       holdcom  VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.25 nf=1 ad=0.652 as=0.652 pd=5.08  ps=5.08 ; as XMD1
XMH2   QP       HN       holdcom  VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.25 nf=1 ad=0.652 as=0.652 pd=5.08  ps=5.08 ; as XMD1

* loads
XRL1 VDD      QP       VSS      sky130_fd_pr__res_high_po_0p69 l=5.6 ; 3.2 kohm, 0.48 V swing, 0.41 V at low res
XRL2 VDD      QN       VSS      sky130_fd_pr__res_high_po_0p69 l=5.6 ; as XRL1

.ends ilcm_div_cml

* ------------------------------------------------------------------------
* TSPC flip-flop, rising edge, QB = not D
* ------------------------------------------------------------------------
* N3 sits above N2 in every flip-flop here. n2 then starts each evaluation
* at 0 V whatever the clock rate, which keeps the 250 MHz replica and the
* 2 GHz divider within 1 ps of each other.

.subckt ilcm_div_tspc VDD VSS CK D QB

* input latch
XP1    n1       D        VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 ; 2:1 over N1 for a mid-rail x
XP2    x        CK       n1       VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 ; as XP1
XN1    x        D        VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58 ; weak, x falls after y discharges

* precharged stage
XP3    y        CK       VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 ; precharges y within 60 ps at ss
XN3    y        CK       n2       VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58 ; two in series, y falls within 40 ps
XN2    n2       x        VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58 ; as XN3

* output stage
XP4    QB       y        VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 ; 15 fF load in 100 ps at tt
XN4    QB       CK       n3       VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58 ; matches P4 in series
XN5    n3       y        VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58 ; as XN4

.ends ilcm_div_tspc

* ------------------------------------------------------------------------
* TSPC flip-flop with clear
* ------------------------------------------------------------------------
* PR low precharges y while CL high pulls QB low, so the two never fight.
* The replica clears its stages between CKS0 edges. The divider ties PR
* high and CL low, so that both paths carry the same devices.

.subckt ilcm_div_tspcr VDD VSS CK D PR CL QB

* input latch
XP1    n1       D        VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 ; sizes as ilcm_div_tspc
XP2    x        CK       n1       VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XN1    x        D        VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* precharged stage
XP3    y        CK       VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XP5    y        PR       VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 ; minimum, 2 ns to clear
XN3    y        CK       n2       VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
XN2    n2       x        VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58

* output stage
XP4    QB       y        VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XN4    QB       CK       n3       VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
XN5    n3       y        VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
XN6    QB       CL       VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 ; minimum, 2 ns to clear

.ends ilcm_div_tspcr

* ------------------------------------------------------------------------
* TSPC flip-flop, minimum size
* ------------------------------------------------------------------------

.subckt ilcm_div_tspcm VDD VSS CK D QB

XP1    n1       D        VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 ; minimum, 1 GHz clock at most
XP2    x        CK       n1       VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XN1    x        D        VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XP3    y        CK       VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XN3    y        CK       n2       VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XN2    n2       x        VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XP4    QB       y        VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XN4    QB       CK       n3       VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XN5    n3       y        VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends ilcm_div_tspcm

* ------------------------------------------------------------------------
* CML to CMOS converter
* ------------------------------------------------------------------------
* OUT follows INP and is held low while HOLD is high. SCK is an ungated
* copy of not INP that clocks the POL and SLIP flip-flops. Both the divider
* and its copy tie HOLD low, and keep the gate so that both paths match.

.subckt ilcm_div_conv VDD VSS VBN INP INN HOLD SCK OUT

* input pair
XMT    tail     VBN      VSS      VSS  sky130_fd_pr__nfet_01v8     L=1    W=8    nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16 ; 100 uA, two VBN units
XM1    diode1   INN      tail     VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 ; LVT leaves 0.3 V across the pair
XM2    diode2   INP      tail     VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 ; as XM1

* push-pull mirrors
XM3    diode1   diode1   VDD      VDD  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 ; LVT diode near 0.8 V
XM4    diode2   diode2   VDD      VDD  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 ; as XM3
XM5    amp      diode2   VDD      VDD  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3    nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58 ; gain 1.5 pull-up
XM6    sink     diode1   VDD      VDD  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 ; unit copy to the sink mirror
XM7    sink     sink     VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=1.33 nf=1 ad=0.386 as=0.386 pd=3.24  ps=3.24 ; sink diode
XM8    amp      sink     VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 ; gain 1.5 pull-down

* inverters
XP5    ampb     amp      VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58 ; drives the clock gate only
XN5    ampb     amp      VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.75 nf=1 ad=0.217 as=0.217 pd=2.08  ps=2.08
XP6    SCK      amp      VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 ; seven minimum clock inputs
XN6    SCK      amp      VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* clock gate, OUT = not (ampb or HOLD)
XP7    gate     HOLD     VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=3    nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58 ; series pair, 10 fF rise in 60 ps
XP8    OUT      ampb     gate     VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=3    nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58 ; as XP7
XN7    OUT      ampb     VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 ; single device, fast fall
XN8    OUT      HOLD     VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 ; as XN7

.ends ilcm_div_conv

* ------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------

.subckt ilcm_div VDD VSS VBN INP INN CKS0 POL SLIP D16I D16Q D64 CKS

* clock bias, 0.72 VDD
XRB1 VDD      clkbias  VSS      sky130_fd_pr__res_high_po_0p35 l=84  ; 6 uA divider
XRB2 clkbias  VSS      VSS      sky130_fd_pr__res_high_po_0p35 l=216 ; as XRB1
XCB  clkbias  VSS      sky130_fd_pr__cap_mim_m3_1 w=10 l=10            ; holds the bias against clock kicks

* tank coupling
XCA  INP      tanka    sky130_fd_pr__cap_mim_m3_1 w=7 l=7              ; 100 fF, 0.8 of the swing passes
XCN  INN      tankb    sky130_fd_pr__cap_mim_m3_1 w=7 l=7              ; as XCA
XRA  clkp     clkbias  VSS      sky130_fd_pr__res_high_po_0p35 l=20  ; 20 kohm, corner far below fref
XRN  clkn     clkbias  VSS      sky130_fd_pr__res_high_po_0p35 l=20  ; as XRA

* polarity swap
* The PMOS switches pass the clock at 0.72 VDD, where an NMOS would be off
* at ss. The cross-coupled NAND pair turns one pair of switches off before
* the other turns on. While both are off the clock lines float and the
* latches hold, so each swap delays the /2 by half an output period with
* one long half period and no short one. Two overlapping inverters joined
* the clock lines instead and left /2 pulses of 0.43 output periods. polb
* is driven from swapd3, one stage early, so that a falling pola lands as
* far from the clock crossing as a rising one.
XPI1   pola     swapd    VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 ; drives two 12 um gates in 30 ps
XPI2   pola     polb     VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XNI1   pola     swapd    nanda    VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 ; series pair
XNI2   nanda    polb     VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPI3   polb     swapd3   VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 ; as XPI1
XPI4   polb     pola     VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XNI3   polb     swapd3   nandb    VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XNI4   nandb    pola     VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XS1    tanka    pola     clkp     VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=12   nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58 ; 12 um keeps the RC under 25 ps at ss, -40 C
XS2    tankb    pola     clkn     VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=12   nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58 ; as XS1
XS3    tanka    polb     clkn     VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=12   nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58 ; as XS1
XS4    tankb    polb     clkp     VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=12   nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58 ; as XS1
CWP  clkp     VSS      3f
CWN  clkn     VSS      3f

* CML divide by 2
XLM  VDD VSS VBN clkn clkp slaven slavep masterp mastern masterp mastern ilcm_div_cml
XLS  VDD VSS VBN clkp clkn masterp mastern slavep slaven slavep slaven ilcm_div_cml
CWSP slavep   VSS      2f
CWSN slaven   VSS      2f

* CMOS conversion
XCV  VDD VSS VBN slavep slaven VSS slipclk div2 ilcm_div_conv
CW2  div2     VSS      2f

* POL and SLIP synchronisers
* Both pins pass two flip-flops on slipclk before they act. A rising SLIP
* makes slipact high for three slipclk periods, and the swap, the exclusive
* or of POL and slipact, turns twice: one output period. The second turn
* waits three slipclk edges, because the first can add a slipclk edge of
* its own at an unknown phase.
XFP1 VDD VSS slipclk POL     polx     ilcm_div_tspcm
XFP2 VDD VSS slipclk polx    polsync  ilcm_div_tspcm
XFS1 VDD VSS slipclk SLIP    slipx    ilcm_div_tspcm
XFS2 VDD VSS slipclk slipx   slipsync ilcm_div_tspcm
XFS3 VDD VSS slipclk slipsync slip3   ilcm_div_tspcm
XFS4 VDD VSS slipclk slip3   slip4    ilcm_div_tspcm
XFS5 VDD VSS slipclk slip4   slipend  ilcm_div_tspcm

* slipact = slipsync and slipend, as its complement
XAP1   slipactb slipsync VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XAP2   slipactb slipend  VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XAN1   slipactb slipsync nand     VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XAN2   nand     slipend  VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIP1   slipact  slipactb VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIN1   slipact  slipactb VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* poldly = polsync through a copy of the same two gates
XBP1   poldlyb  polsync  VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XBP2   poldlyb  VDD      VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XBN1   poldlyb  polsync  nandp    VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XBN2   nandp    VDD      VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIP2   poldly   poldlyb  VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIN2   poldly   poldlyb  VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* polswapb = not (poldly xor slipact)
XXP1   xora     poldly   VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.84  ps=3.84 ; series pair, 2:1 over the stacks
XXP2   xora     slipactb VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.84  ps=3.84
XXP3   polswapb poldlyb  xora     VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.84  ps=3.84
XXP4   polswapb slipact  xora     VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.84  ps=3.84
XXN1   polswapb poldly   xorb     VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XXN2   xorb     slipactb VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XXN3   polswapb poldlyb  xorc     VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XXN4   xorc     slipact  VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26

* swap delay
* Four inverters place the swap clear of the two windows that leave a short
* /2 half period at tt: a rising pola 0.6 to 0.85 output periods after the
* clock's rising crossing, a falling pola within 0.12 of it. At ss the
* windows move further than this placement allows.
XDP1   swapd1   polswapb VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XDN1   swapd1   polswapb VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XDP2   swapd2   swapd1   VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XDN2   swapd2   swapd1   VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XDP3   swapd3   swapd2   VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XDN3   swapd3   swapd2   VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XDP4   swapd    swapd3   VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XDN4   swapd    swapd3   VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ripple counter, /4 to /64
XF1  VDD VSS div2  div4  VDD  VSS  div4  ilcm_div_tspcr
XF2  VDD VSS div4  div8  div8  ilcm_div_tspcm
XF3  VDD VSS div8  div16 div16 ilcm_div_tspcm
XF4  VDD VSS div16 div32 div32 ilcm_div_tspcm
XF5  VDD VSS div32 D64   D64   ilcm_div_tspcm
CW4  div4     VSS      2f

* outputs retimed on div4
* The ripple settles within two stages of a div4 edge, so the next edge
* samples it with most of a period to spare. Retiming leaves two stages
* for CKS to copy and puts D16Q exactly one div4 period after D16I.
XRT  VDD VSS div4  div16 VDD  VSS  D16I  ilcm_div_tspcr
XPQI   quad     D16I     VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 ; minimum load on D16I
XNQI   quad     D16I     VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XRTQ VDD VSS div4  quad  D16Q  ilcm_div_tspc

* ------------------------------------------------------------------------
* CKS replica
* ------------------------------------------------------------------------
* Each stage copies the path from the tank crossing to D16I, with the same
* devices on each node. The latch and the flip-flops are cleared while
* CKS0 is low, so each CKS0 rising edge makes one CKS rising edge.

* CKS0 coupling
* The coupling holds 29 ns, so the droop over half a reference period
* moves the crossing by under 2% of the CKS0 edge.
XCR  CKS0     repa     sky130_fd_pr__cap_mim_m3_1 w=6 l=6              ; 80 fF, 0.8 of the swing passes
XCRN VSS      repb     sky130_fd_pr__cap_mim_m3_1 w=6 l=6              ; as XCR, quiet side
XRR1 repa     clkbias  VSS      sky130_fd_pr__res_high_po_0p35 l=300 ; 300 kohm
XRR2 repb     clkbias  VSS      sky130_fd_pr__res_high_po_0p35 l=300 ; as XRR1

* swap copy
XR1    repa     VSS      repclkp  VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=12   nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58 ; as XS1, on
XR2    repb     VSS      repclkn  VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=12   nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58 ; as XS1, on
XR3    repb     VDD      repclkp  VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=12   nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58 ; as XS1, off
XR4    repa     VDD      repclkn  VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=12   nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58 ; as XS1, off
CWRP repclkp  VSS      3f
CWRN repclkn  VSS      3f
XDC1   VSS      repclkp  VSS      VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3    nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16 ; gate of the missing master clock pair
XDC2   VSS      repclkn  VSS      VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3    nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16 ; as XDC1

* latch copy
* XDQ1 and XDQ2 stand for the master's track pair and the slave's own hold
* pair. Their size centres the CKS mismatch over tt, ss and ff.
XLR  VDD VSS VBN repclkp repclkn VDD clkbias clkbias VDD repp repn ilcm_div_cml
CWRQ repp     VSS      2f
CWRR repn     VSS      2f
XDQ1   VSS      repp     VSS      VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.4  nf=1 ad=0.986 as=0.986 pd=7.38  ps=7.38 ; trimmed, see above
XDQ2   VSS      repn     VSS      VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.4  nf=1 ad=0.986 as=0.986 pd=7.38  ps=7.38 ; as XDQ1

* converter copy
XCVR VDD VSS VBN repp repn VSS repslip repdiv2 ilcm_div_conv
CWR2 repdiv2  VSS      2f

* synchroniser clock copies, held
XRS1 VDD VSS repslip VDD repsync1 ilcm_div_tspcm
XRS2 VDD VSS repslip VDD repsync2 ilcm_div_tspcm
XRS3 VDD VSS repslip VDD repsync3 ilcm_div_tspcm
XRS4 VDD VSS repslip VDD repsync4 ilcm_div_tspcm
XRS5 VDD VSS repslip VDD repsync5 ilcm_div_tspcm
XRS6 VDD VSS repslip VDD repsync6 ilcm_div_tspcm
XRS7 VDD VSS repslip VDD repsync7 ilcm_div_tspcm

* flip-flop copies
XPR0   cks0n    CKS0     VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 ; drives two minimum clear gates
XNR0   cks0n    CKS0     VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XRF1 VDD VSS repdiv2 repdiv4 CKS0 cks0n repdiv4 ilcm_div_tspcr
XRF2 VDD VSS repdiv4 VSS     CKS0 cks0n CKS     ilcm_div_tspcr
CWR4 repdiv4  VSS      2f

* load copies on div4 and D16I
* The copies of XF2 and XRTQ hold their state. A toggling copy alternates
* the CKS delay by 1.3 ps from one reference period to the next.
XRL1 VDD VSS repdiv4 VDD repload1 ilcm_div_tspcm
XRL2 VDD VSS repdiv4 VDD repload2 ilcm_div_tspc
XPQR   repquad  CKS      VDD      VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 ; as XPQI
XNQR   repquad  CKS      VSS      VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

.ends ilcm_div
