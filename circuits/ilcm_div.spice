* ------------------------------------------------------------------------
* ilcm_div.spice    CML and TSPC divider with sampler-clock replica
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* CML latch
* ------------------------------------------------------------------------
* HP/HN drive the hold pair. A latch ties them to QP/QN. The replica holds
* them static so that every CKS0 edge repeats one transition.

.subckt ilcm_div_cml VDD VSS VBN CKT CKH DP DN HP HN QP QN

* tail, three VBN units
XMT    tail   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 L=1    W=12   nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* clock pair
XMC1   st     CKT    tail   VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3    nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMC2   sh     CKH    tail   VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3    nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* track and hold pairs
XMD1   QN     DP     st     VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.25 nf=1 ad=0.652 as=0.652 pd=5.08 ps=5.08
XMD2   QP     DN     st     VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.25 nf=1 ad=0.652 as=0.652 pd=5.08 ps=5.08
XMH1   QN     HP     sh     VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.25 nf=1 ad=0.652 as=0.652 pd=5.08 ps=5.08
XMH2   QP     HN     sh     VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.25 nf=1 ad=0.652 as=0.652 pd=5.08 ps=5.08

* loads, 2.6 kohm for a 0.4 V swing
XRL1 VDD    QP     VSS    sky130_fd_pr__res_high_po_0p69 l=4.4
XRL2 VDD    QN     VSS    sky130_fd_pr__res_high_po_0p69 l=4.4

.ends ilcm_div_cml

* ------------------------------------------------------------------------
* TSPC flip-flop, rising edge, QB = not D
* ------------------------------------------------------------------------

.subckt ilcm_div_tspc VDD VSS CK D QB

* input p-latch
XP1    n1     D      VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2    x      CK     n1     VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1    x      D      VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharged stage
XP3    y      CK     VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3    y      CK     n2     VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN2    n2     x      VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output stage
XP4    QB     y      VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4    QB     CK     n3     VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN5    n3     y      VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends ilcm_div_tspc

* ------------------------------------------------------------------------
* TSPC flip-flop with clear, for the path that CKS replicates
* ------------------------------------------------------------------------
* PR low precharges y and CL high pulls QB low, together, so that the two
* never fight. The replica clears every stage between CKS0 edges. The
* divider ties PR high and CL low, so that both paths carry the same load.

.subckt ilcm_div_tspcr VDD VSS CK D PR CL QB

* input p-latch
XP1    n1     D      VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2    x      CK     n1     VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1    x      D      VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharged stage
XP3    y      CK     VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5    y      PR     VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3    y      CK     n2     VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN2    n2     x      VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output stage
XP4    QB     y      VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4    QB     CK     n3     VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN5    n3     y      VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN6    QB     CL     VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ilcm_div_tspcr

* ------------------------------------------------------------------------
* TSPC flip-flop, minimum size, for the slip edge detector
* ------------------------------------------------------------------------

.subckt ilcm_div_tspcm VDD VSS CK D QB

XP1    n1     D      VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2    x      CK     n1     VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1    x      D      VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3    y      CK     VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3    y      CK     n2     VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2    n2     x      VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4    QB     y      VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN4    QB     CK     n3     VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN5    n3     y      VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ilcm_div_tspcm

* ------------------------------------------------------------------------
* CML to CMOS converter
* ------------------------------------------------------------------------
* OUT follows INP and is held low while HOLD is high. SCK is an ungated
* inverted copy for the slip flip-flops.

.subckt ilcm_div_conv VDD VSS VBN INP INN HOLD SCK OUT

* differential pair, two VBN units
XMT    tail   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 L=1    W=8    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM1    d1     INN    tail   VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2    d2     INP    tail   VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* push-pull mirrors, gain 1.5 into amp
XM3    d1     d1     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4    d2     d2     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5    amp    d2     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM6    dn     d1     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7    dn     dn     VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1.33 nf=1 ad=0.386 as=0.386 pd=3.24 ps=3.24
XM8    amp    dn     VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inverters
XP5    ckb    amp    VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN5    ckb    amp    VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.217 as=0.217 pd=2.08 ps=2.08
XP6    SCK    amp    VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN6    SCK    amp    VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clock gate, OUT = not (ckb or HOLD)
XP7    n7     HOLD   VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=3    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP8    OUT    ckb    n7     VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=3    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN7    OUT    ckb    VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN8    OUT    HOLD   VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ilcm_div_conv

* ------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------

.subckt ilcm_div VDD VSS VBN INP INN CKS0 POL SLIP D16I D16Q D64 CKS

* clock bias, 0.72 VDD
XRB1 VDD    vb     VSS    sky130_fd_pr__res_high_po_0p35 l=84
XRB2 vb     VSS    VSS    sky130_fd_pr__res_high_po_0p35 l=216
XCB  vb     VSS    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tank coupling
XCA  INP    cka    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN  INN    ckb    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRA  clkp   vb     VSS    sky130_fd_pr__res_high_po_0p35 l=20
XRN  clkn   vb     VSS    sky130_fd_pr__res_high_po_0p35 l=20

* polarity swap
XPI1   polb   POL    VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI1   polb   POL    VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI2   pola   polb   VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI2   pola   polb   VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1    cka    pola   clkp   VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=6    nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS2    ckb    pola   clkn   VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=6    nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS3    cka    polb   clkn   VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=6    nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS4    ckb    polb   clkp   VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=6    nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
CWP  clkp   VSS    3f
CWN  clkn   VSS    3f

* CML divide by 2
XLM  VDD VSS VBN clkn clkp sqn sqp mqp mqn mqp mqn ilcm_div_cml
XLS  VDD VSS VBN clkp clkn mqp mqn sqp sqn sqp sqn ilcm_div_cml

* CMOS conversion
XCV  VDD VSS VBN sqp sqn hold sck c2 ilcm_div_conv
CW2  c2     VSS    2f

* slip
XFS1 VDD VSS sck SLIP s1b ilcm_div_tspcm
XFS2 VDD VSS sck s1b  s2b ilcm_div_tspcm
XHP1   nh     s1b    VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHP2   hold   s2b    nh     VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN1   hold   s1b    VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHN2   hold   s2b    VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ripple counter, /4 to /64
XF1  VDD VSS c2   c4   VDD  VSS  c4   ilcm_div_tspcr
XF2  VDD VSS c4   c8   c8   ilcm_div_tspcm
XF3  VDD VSS c8   c16  c16  ilcm_div_tspcm
XF4  VDD VSS c16  c32  c32  ilcm_div_tspcm
XF5  VDD VSS c32  D64  D64  ilcm_div_tspcm

* outputs retimed on c4
* The ripple settles within two stages of a c4 edge, so the next edge
* samples it with most of a period to spare. Retiming leaves two stages
* for CKS to copy and sets D16Q exactly one c4 period after D16I.
XRT  VDD VSS c4   c16  VDD  VSS  D16I ilcm_div_tspcr
XPQI   d16ib  D16I   VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQI   d16ib  D16I   VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRTQ VDD VSS c4   d16ib D16Q ilcm_div_tspc

* ------------------------------------------------------------------------
* CKS replica
* ------------------------------------------------------------------------

* CKS0 coupling
XCR  CKS0   rcka   sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCRN VSS    rckb   sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRR1 rcka   vb     VSS    sky130_fd_pr__res_high_po_0p35 l=300
XRR2 rckb   vb     VSS    sky130_fd_pr__res_high_po_0p35 l=300

* swap replica
XR1    rcka   VSS    rclkp  VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=6    nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR2    rckb   VSS    rclkn  VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=6    nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR3    rckb   VDD    rclkp  VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=6    nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR4    rcka   VDD    rclkn  VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=6    nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
CWRP rclkp  VSS    3f
CWRN rclkn  VSS    3f
XDC1   VSS    rclkp  VSS    VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3    nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XDC2   VSS    rclkn  VSS    VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3    nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* latch replica
XLR  VDD VSS VBN rclkp rclkn VDD vb vb VDD rqp rqn ilcm_div_cml
XDQ1   VSS    rqp    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDQ2   VSS    rqn    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* converter replica
XCVR VDD VSS VBN rqp rqn VSS rsck rc2 ilcm_div_conv
CWR2 rc2    VSS    2f

* flip-flop replicas, cleared while CKS0 is low
XPR0   cks0b  CKS0   VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR0   cks0b  CKS0   VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRF1 VDD VSS rc2  rc4  CKS0 cks0b rc4  ilcm_div_tspcr
XRF2 VDD VSS rc4  VSS  CKS0 cks0b CKS  ilcm_div_tspcr

* loads of c4 and D16I
XRL1 VDD VSS rc4  VDD  rl1  ilcm_div_tspcm
XRL2 VDD VSS rc4  VDD  rl2  ilcm_div_tspc
XPQR   rqb    CKS    VDD    VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQR   rqb    CKS    VSS    VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends ilcm_div
