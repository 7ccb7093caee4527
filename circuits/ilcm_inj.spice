* ------------------------------------------------------------------------
* ilcm_inj.spice    injection pulse, sampler clock and logic clock
* ------------------------------------------------------------------------

.subckt ilcm_inj VDD VSS VBN VBP REF INJEN CT VPW INJ CKS0 CK4

* ------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------
* 6 um of gate on the pad, small beside its 100 fF
Xrx1n  ref_n   REF     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrx1p  ref_n   REF     VDD     VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drives the three delay switches and their pull-ups
Xrx2n  ref_b   ref_n   VSS     VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrx2p  ref_b   ref_n   VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
* divider clock, kept off the timing node
Xrx3n  ref_d   ref_n   VSS     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx3p  ref_d   ref_n   VDD     VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwrx   ref_b   VSS     3f

* ------------------------------------------------------------------------
* Local bias
* ------------------------------------------------------------------------
* VBN is not used. Every timed edge is an NMOS discharge, so the starving
* gate is made from VBP alone, which keeps one mirror out of the noise path.

* 100 uA from two VBP units
Xbs    nbias   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.2
* diode at 33 uA/um, L = 0.3 against flicker noise. Its mismatch moves
* every discharge at once, so it is 0.9 um2 to hold the width spread.
Xbd    nbias   nbias   nbias_s VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* replica of the delay switches (0.35 of the source width) at full gate
Xbw    nbias_s VDD     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68
* 0.9 pF holds nbias against the sources' gate kick
Xbc    VSS     nbias   VSS     VSS  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6

* ------------------------------------------------------------------------
* Delay
* ------------------------------------------------------------------------
* Three chains start at ref_b. Each timed edge is a node discharged by a
* source mirrored from nbias, with the switch below the source so that the
* source's own drain is the only capacitance it shares. The chains hold the
* same count and kind of static gates, so their differences track the bias
* current: early sets the INJ rise, late its fall, and centre the CKS0 rise.

* early: 400 uA source
Xep    early_r ref_b   VDD     VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xem    early_r nbias   early_t VSS  sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
Xes    early_t ref_b   VSS     VSS  sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
Cwer   early_r VSS     1f
Xe1n   early_1 early_r VSS     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe1p   early_1 early_r VDD     VDD  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xe2n   early_2 early_1 VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xe2p   early_2 early_1 VDD     VDD  sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78
Xe3n   early   early_2 VSS     VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xe3p   early   early_2 VDD     VDD  sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.6 ps=18.6

* centre: 250 uA source. Its size sets the offset mismatch, so it runs
* near the early current into an added drain load, which also slows with
* the corners as the early node does. The load width trims CKS0 onto the
* INJ centre, and the 3 um pull-up resets it in time to keep REF's duty.
Xcp    centre_r ref_b  VDD     VDD  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcm    centre_r nbias  centre_t VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.3 nf=2 ad=1.09 as=2.17 pd=8.08 ps=16.2
Xcs    centre_t ref_b  VSS     VSS  sky130_fd_pr__nfet_01v8 w=2.625 l=0.15 ad=0.761 as=0.761 pd=5.83 ps=5.83
Xcd    centre_r VSS    VSS     VSS  sky130_fd_pr__nfet_01v8 w=11.3 l=0.15 nf=2 ad=1.64 as=3.28 pd=12.2 ps=24.6
Cwcr   centre_r VSS    1f
Xc1n   centre_1 centre_r VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc1p   centre_1 centre_r VDD   VDD  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xc2n   centre_2 centre_1 VSS   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xc2p   centre_2 centre_1 VDD   VDD  sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78
Xc3n   centre  centre_2 VSS    VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xc3p   centre  centre_2 VDD    VDD  sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.6 ps=18.6

* late, first stage: 300 uA source, sets the 110 ps pulse width
Xlp    late_r  ref_b   VDD     VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlm    late_r  nbias   late_t  VSS  sky130_fd_pr__nfet_01v8 w=9.1 l=0.3 nf=2 ad=1.32 as=2.64 pd=7.13 ps=14.3
Xls    late_t  ref_b   VSS     VSS  sky130_fd_pr__nfet_01v8 w=3.18 l=0.15 ad=0.924 as=0.924 pd=3.76 ps=3.76
Cwlr   late_r  VSS     1f
Xl1n   late_1  late_r  VSS     VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl1p   late_1  late_r  VDD     VDD  sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.6 ps=18.6

* late, second stage: 400 uA source, the second timed discharge of the chain
Xkp    late_s  late_1  VDD     VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkm    late_s  nbias   late_u  VSS  sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
Xks    late_u  late_1  VSS     VSS  sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
Cwls   late_s  VSS     1f
Xl2n   late_2  late_s  VSS     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl2p   late_2  late_s  VDD     VDD  sky130_fd_pr__pfet_01v8 w=3.08 l=0.15 ad=0.893 as=0.893 pd=6.74 ps=6.74

* INJEN low holds late_n low and so INJ low. The enable sits on the reset
* side of this gate, off the timed falling edge.
Xenn   enable_n INJEN  VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xenp   enable_n INJEN  VDD     VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl3a   late_n  late_2  VSS     VSS  sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.13 as=1.13 pd=8.38 ps=8.38
Xl3b   late_n  enable_n VSS    VSS  sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.13 as=1.13 pd=8.38 ps=8.38
Xl3c   late_n  late_2  late_k  VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl3d   late_k  enable_n VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------
* Pulse driver
* ------------------------------------------------------------------------
* INJ is a NOR of two steps, early_n falling and late rising, so that the
* pulse exists on INJ alone and no stage ahead of it can shrink it. Both
* edges pass three P and two N transitions, which keeps the width steady
* where the corners move P and N apart.

Xdan   early_n early   VSS     VSS  sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.17 as=2.17 pd=15.6 ps=15.6
Xdap   early_n early   VDD     VDD  sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.6 ps=34.6
Xdbn   late    late_n  VSS     VSS  sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.17 as=2.17 pd=15.6 ps=15.6
Xdbp   late    late_n  VDD     VDD  sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.6 ps=34.6
Cwen   early_n VSS     2f
Cwla   late    VSS     2f

* 44 um stack into the 8 um switch gate and its wire
Xina   INJ     early_n VSS     VSS  sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
Xinb   INJ     late    VSS     VSS  sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
Xinc   INJ     early_n inj_k   VDD  sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.8 as=12.8 pd=88.6 ps=88.6
Xind   inj_k   late    VDD     VDD  sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.8 as=12.8 pd=88.6 ps=88.6
Cwin   INJ     VSS     3f

* ------------------------------------------------------------------------
* Sampler clock
* ------------------------------------------------------------------------
* A copy of the early driver and of the output NOR, with the late input
* tied off, so that the CKS0 rise sees what the INJ rise sees.

Xdcn   centre_n centre VSS     VSS  sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.17 as=2.17 pd=15.6 ps=15.6
Xdcp   centre_n centre VDD     VDD  sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.6 ps=34.6
Cwcn   centre_n VSS    2f
Xcka   CKS0    centre_n VSS    VSS  sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
Xckb   CKS0    VSS     VSS     VSS  sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
Xckc   CKS0    centre_n cks_k  VDD  sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.8 as=12.8 pd=88.6 ps=88.6
Xckd   cks_k   VSS     VDD     VDD  sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.8 as=12.8 pd=88.6 ps=88.6
Cwck   CKS0    VSS     3f

* Replica of the injection switch at the crossing: channel on CT and body
* on the core's p-well, with the switch's 5 fF of wire.
XR     CT      CKS0    CT      VPW  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2 as=2 pd=9 ps=9
Cwrep  CKS0    VSS     5f

* ------------------------------------------------------------------------
* Logic clock divider
* ------------------------------------------------------------------------
* Two static flip-flops in a twisted ring give fref/4 from any start state
* and hold it when REF stops.

Xk1n   div_n   ref_d   VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xk1p   div_n   ref_d   VDD     VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xk2n   div_p   div_n   VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xk2p   div_p   div_n   VDD     VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first flip-flop: takes the second's complement
Xf1an  m1      div_n   q2_n    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xf1ap  m1      div_p   q2_n    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xf1bn  m1_n    m1      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf1bp  m1_n    m1      VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xf1cn  m1_k    m1_n    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf1cp  m1_k    m1_n    VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf1dn  m1      div_p   m1_k    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf1dp  m1      div_n   m1_k    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf1en  s1      div_p   m1_n    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xf1ep  s1      div_n   m1_n    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xf1fn  q1      s1      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf1fp  q1      s1      VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xf1gn  q1_n    q1      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf1gp  q1_n    q1      VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf1hn  s1      div_n   q1_n    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf1hp  s1      div_p   q1_n    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second flip-flop
Xf2an  m2      div_n   q1      VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xf2ap  m2      div_p   q1      VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xf2bn  m2_n    m2      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf2bp  m2_n    m2      VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xf2cn  m2_k    m2_n    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf2cp  m2_k    m2_n    VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf2dn  m2      div_p   m2_k    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf2dp  m2      div_n   m2_k    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf2en  s2      div_p   m2_n    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xf2ep  s2      div_n   m2_n    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xf2fn  q2      s2      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf2fp  q2      s2      VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xf2gn  q2_n    q2      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf2gp  q2_n    q2      VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf2hn  s2      div_n   q2_n    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf2hp  s2      div_p   q2_n    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer for 20 fF of logic clock tree
Xo1n   ck4_n   q2      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xo1p   ck4_n   q2      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo2n   CK4     ck4_n   VSS     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo2p   CK4     ck4_n   VDD     VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ilcm_inj
