* ------------------------------------------------------------------------
* ilcm_dac.spice    feedback-knob DAC, graded string and follower
* ------------------------------------------------------------------------

.subckt ilcm_dac VDD VSS VBN VBP CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ BAND3 BAND2 BAND1 BAND0 VFB

* VBP is not used.

* ------------------------------------------------------------------------
* Low-density bias
* ------------------------------------------------------------------------
* VPO feeds the output pull-up alone, so that VFB steps do not kick the
* sources on VPL through their drain capacitance. VNL sets the string
* sinks, so their current is a copy of VBN's at every corner.
XBN1     VPL    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.84 l=1 nf=2      ad=0.122 as=0.244 pd=1.42 ps=2.84  $ two unit-width fingers for matching
XBP1     VPL    VPL    VDD    VDD  sky130_fd_pr__pfet_01v8      w=16.8 l=1 nf=14     ad=2.44 as=2.78 pd=20.9 ps=23.8  $ 0.63 uA/um: 0.15 V Vsd is enough
XBP2     VNL    VPL    VDD    VDD  sky130_fd_pr__pfet_01v8      w=8.4 l=1 nf=7       ad=1.39 as=1.39 pd=11.9 ps=11.9  $ 5.25 uA
XBN2     VNL    VNL    VSS    VSS  sky130_fd_pr__nfet_01v8      w=8.4 l=1 nf=7       ad=1.39 as=1.39 pd=11.9 ps=11.9  $ 0.63 uA/um: sinks work down to 0.2 V
XBN3     VPO    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1           ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP3     VPO    VPO    VDD    VDD  sky130_fd_pr__pfet_01v8      w=8.4 l=1 nf=7       ad=1.39 as=1.39 pd=11.9 ps=11.9  $ 5.25 uA
XCPL     VPL    VDD    sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF
XCNL     VNL    VSS    sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF

* ------------------------------------------------------------------------
* Centre reference
* ------------------------------------------------------------------------
* A copy of the knob switch in weak inversion over an LVT diode. Its
* fall with temperature offsets the threshold shift at ss and ff as the
* measured knob curves do, and it sets code 32 near 1.16 V at tt.
XRS      REP    VPL    VDD    VDD  sky130_fd_pr__pfet_01v8      w=6 l=1 nf=5         ad=1.04 as=1.04 pd=8.94 ps=8.94  $ 3.75 uA
XRK      REP    REP    RLV    VSS  sky130_fd_pr__nfet_01v8      w=16 l=0.15 nf=2     ad=2.32 as=4.64 pd=16.6 ps=33.2  $ knob switch type and length
XRL      RLV    RLV    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  w=4 l=1              ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sets the level, 1.16 V at tt

* ------------------------------------------------------------------------
* String currents
* ------------------------------------------------------------------------
* The lower half carries the VNL sinks alone, so its span follows the
* res_high_po corner (+16% at ss, -14% at ff) as the knob curves ask
* below code 32. XRM adds T32 over res_high_po to the upper half, which
* leaves that span nearer flat (+10%, -9%). Each BAND unit adds 3.4% of
* the sink current, for 1.5 times the lower span and 1.37 times the
* upper at band 15. A foot resistor to VSS was left out, since its
* current rose at ff and undid the corner law. Cells switch in their
* drains, so an off cell rests at VSS. Every switch is 2 um, because a
* band change already moves T32 by about 50 mV and a 16 um gate first
* kicked it 55 mV the other way. At 0.84 um the direct op failed at ff.
XRM      T32    VSS    VSS    sky130_fd_pr__res_high_po_0p35 l=185  $ 185 kohm
XSB      T0     VNL    VSS    VSS  sky130_fd_pr__nfet_01v8      w=15.6 l=1 nf=13     ad=2.44 as=2.44 pd=20.9 ps=20.9  $ 9.2 uA at tt
XSW0     T0     BAND0  SD0    VSS  sky130_fd_pr__nfet_01v8      w=2 l=0.5            ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC0     SD0    VNL    VSS    VSS  sky130_fd_pr__nfet_01v8      w=1.2 l=3.5          ad=0.348 as=0.348 pd=2.98 ps=2.98  $ 0.31 uA, long for matching
XSW1     T0     BAND1  SD1    VSS  sky130_fd_pr__nfet_01v8      w=2 l=0.5            ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC1     SD1    VNL    VSS    VSS  sky130_fd_pr__nfet_01v8      w=2.4 l=3.5 nf=2    ad=0.348 as=0.696 pd=2.98 ps=5.96
XSW2     T0     BAND2  SD2    VSS  sky130_fd_pr__nfet_01v8      w=2 l=0.5            ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC2     SD2    VNL    VSS    VSS  sky130_fd_pr__nfet_01v8      w=4.8 l=3.5 nf=4    ad=0.696 as=1.044 pd=5.96 ps=8.94
XSW3     T0     BAND3  SD3    VSS  sky130_fd_pr__nfet_01v8      w=2 l=0.5            ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC3     SD3    VNL    VSS    VSS  sky130_fd_pr__nfet_01v8      w=9.6 l=3.5 nf=8    ad=1.392 as=1.74 pd=11.92 ps=14.9

* ------------------------------------------------------------------------
* Top-end loop
* ------------------------------------------------------------------------
* XMF is one unit of the output follower at its current density. The
* loop drives the top of the string through the follower XPF until XMF's
* source sits on REP, so VFB at code 32 equals REP at every band and the
* string's top end is a low-impedance node.
* Each code change kicks the whole string by several mV, and the loop
* integrates that kick. Keep XCC at 1 pF, because at 0.2 or 0.5 pF the
* loop followed the kick further and VFB read worse 19 ns later.
XMS      RF     VPL    VDD    VDD  sky130_fd_pr__pfet_01v8      w=4.8 l=1 nf=4       ad=0.696 as=1.04 pd=5.96 ps=8.94  $ 3 uA
XMF      VSS    T32    RF     RF   sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5            ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1      OA1    REP    TL     VSS  sky130_fd_pr__nfet_01v8_lvt  w=4 l=1              ad=1.16 as=1.16 pd=8.58 ps=8.58  $ at L = 2 the op failed at ss, -40 C
XA2      OAO    RF     TL     VSS  sky130_fd_pr__nfet_01v8_lvt  w=4 l=1              ad=1.16 as=1.16 pd=8.58 ps=8.58
XAT      TL     VNL    VSS    VSS  sky130_fd_pr__nfet_01v8      w=6 l=1 nf=5         ad=1.04 as=1.04 pd=8.94 ps=8.94  $ 3.75 uA
XL1      OA1    OA1    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=2              ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2      OAO    OA1    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=2              ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC      OAO    VSS    sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, dominant pole of the loop
XPF      VDD    OAO    T63    VSS  sky130_fd_pr__nfet_01v8_lvt  w=40 l=0.5 nf=8      ad=5.8 as=7.25 pd=42.3 ps=52.9  $ weak inversion, so OAO keeps its headroom

* ------------------------------------------------------------------------
* String
* ------------------------------------------------------------------------
* Graded against the core's knob curves with the tank loads (tt, ss, ff
* at bands 0 and 15) for the least worst-case step at 1.02% reach each
* side of code 32.
XR0      T1     T0     VSS    sky130_fd_pr__res_high_po_2p85 l=5.853
XR1      T2     T1     VSS    sky130_fd_pr__res_high_po_2p85 l=5.792
XR2      T3     T2     VSS    sky130_fd_pr__res_high_po_2p85 l=5.733
XR3      T4     T3     VSS    sky130_fd_pr__res_high_po_2p85 l=5.677
XR4      T5     T4     VSS    sky130_fd_pr__res_high_po_2p85 l=5.623
XR5      T6     T5     VSS    sky130_fd_pr__res_high_po_2p85 l=5.571
XR6      T7     T6     VSS    sky130_fd_pr__res_high_po_2p85 l=5.521
XR7      T8     T7     VSS    sky130_fd_pr__res_high_po_2p85 l=5.472
XR8      T9     T8     VSS    sky130_fd_pr__res_high_po_2p85 l=5.425
XR9      T10    T9     VSS    sky130_fd_pr__res_high_po_2p85 l=5.380
XR10     T11    T10    VSS    sky130_fd_pr__res_high_po_2p85 l=5.336
XR11     T12    T11    VSS    sky130_fd_pr__res_high_po_2p85 l=5.293
XR12     T13    T12    VSS    sky130_fd_pr__res_high_po_2p85 l=5.251
XR13     T14    T13    VSS    sky130_fd_pr__res_high_po_2p85 l=5.211
XR14     T15    T14    VSS    sky130_fd_pr__res_high_po_2p85 l=5.172
XR15     T16    T15    VSS    sky130_fd_pr__res_high_po_2p85 l=5.133
XR16     T17    T16    VSS    sky130_fd_pr__res_high_po_2p85 l=5.096
XR17     T18    T17    VSS    sky130_fd_pr__res_high_po_2p85 l=5.059
XR18     T19    T18    VSS    sky130_fd_pr__res_high_po_2p85 l=5.024
XR19     T20    T19    VSS    sky130_fd_pr__res_high_po_2p85 l=4.989
XR20     T21    T20    VSS    sky130_fd_pr__res_high_po_2p85 l=4.955
XR21     T22    T21    VSS    sky130_fd_pr__res_high_po_2p85 l=4.922
XR22     T23    T22    VSS    sky130_fd_pr__res_high_po_2p85 l=4.869
XR23     T24    T23    VSS    sky130_fd_pr__res_high_po_2p85 l=4.777
XR24     T25    T24    VSS    sky130_fd_pr__res_high_po_2p85 l=4.689
XR25     T26    T25    VSS    sky130_fd_pr__res_high_po_2p85 l=4.603
XR26     T27    T26    VSS    sky130_fd_pr__res_high_po_2p85 l=4.521
XR27     T28    T27    VSS    sky130_fd_pr__res_high_po_2p85 l=4.441
XR28     T29    T28    VSS    sky130_fd_pr__res_high_po_2p85 l=4.363
XR29     T30    T29    VSS    sky130_fd_pr__res_high_po_2p85 l=4.288
XR30     T31    T30    VSS    sky130_fd_pr__res_high_po_2p85 l=4.214
XR31     T32    T31    VSS    sky130_fd_pr__res_high_po_2p85 l=4.142
XR32     T33    T32    VSS    sky130_fd_pr__res_high_po_2p85 l=2.699
XR33     T34    T33    VSS    sky130_fd_pr__res_high_po_2p85 l=2.680
XR34     T35    T34    VSS    sky130_fd_pr__res_high_po_2p85 l=2.663
XR35     T36    T35    VSS    sky130_fd_pr__res_high_po_2p85 l=2.645
XR36     T37    T36    VSS    sky130_fd_pr__res_high_po_2p85 l=2.553
XR37     T38    T37    VSS    sky130_fd_pr__res_high_po_2p85 l=2.464
XR38     T39    T38    VSS    sky130_fd_pr__res_high_po_2p85 l=2.379
XR39     T40    T39    VSS    sky130_fd_pr__res_high_po_2p85 l=2.299
XR40     T41    T40    VSS    sky130_fd_pr__res_high_po_2p85 l=2.224
XR41     T42    T41    VSS    sky130_fd_pr__res_high_po_2p85 l=2.153
XR42     T43    T42    VSS    sky130_fd_pr__res_high_po_2p85 l=2.086
XR43     T44    T43    VSS    sky130_fd_pr__res_high_po_2p85 l=2.023
XR44     T45    T44    VSS    sky130_fd_pr__res_high_po_2p85 l=1.963
XR45     T46    T45    VSS    sky130_fd_pr__res_high_po_2p85 l=1.908
XR46     T47    T46    VSS    sky130_fd_pr__res_high_po_2p85 l=1.855
XR47     T48    T47    VSS    sky130_fd_pr__res_high_po_2p85 l=1.806
XR48     T49    T48    VSS    sky130_fd_pr__res_high_po_2p85 l=1.760
XR49     T50    T49    VSS    sky130_fd_pr__res_high_po_2p85 l=1.716
XR50     T51    T50    VSS    sky130_fd_pr__res_high_po_2p85 l=1.676
XR51     T52    T51    VSS    sky130_fd_pr__res_high_po_2p85 l=1.638
XR52     T53    T52    VSS    sky130_fd_pr__res_high_po_2p85 l=1.603
XR53     T54    T53    VSS    sky130_fd_pr__res_high_po_2p85 l=1.571
XR54     T55    T54    VSS    sky130_fd_pr__res_high_po_2p85 l=1.541
XR55     T56    T55    VSS    sky130_fd_pr__res_high_po_2p85 l=1.513
XR56     T57    T56    VSS    sky130_fd_pr__res_high_po_2p85 l=1.488
XR57     T58    T57    VSS    sky130_fd_pr__res_high_po_2p85 l=1.465
XR58     T59    T58    VSS    sky130_fd_pr__res_high_po_2p85 l=1.445
XR59     T60    T59    VSS    sky130_fd_pr__res_high_po_2p85 l=1.427
XR60     T61    T60    VSS    sky130_fd_pr__res_high_po_2p85 l=1.411
XR61     T62    T61    VSS    sky130_fd_pr__res_high_po_2p85 l=1.398
XR62     T63    T62    VSS    sky130_fd_pr__res_high_po_2p85 l=1.387

* ------------------------------------------------------------------------
* Code complements
* ------------------------------------------------------------------------
* The nfets are 0.5 um long. At minimum length an nfet held at zero Vds
* stalls Newton at ff, -40 C, and the operating point is lost.
XICN5    CB5    CODE5  VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.84 l=0.5         ad=0.244 as=0.244 pd=2.26 ps=2.26
XICP5    CB5    CODE5  VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15        ad=0.487 as=0.487 pd=3.94 ps=3.94
XICN4    CB4    CODE4  VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.84 l=0.5         ad=0.244 as=0.244 pd=2.26 ps=2.26
XICP4    CB4    CODE4  VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15        ad=0.487 as=0.487 pd=3.94 ps=3.94
XICN3    CB3    CODE3  VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.84 l=0.5         ad=0.244 as=0.244 pd=2.26 ps=2.26
XICP3    CB3    CODE3  VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15        ad=0.487 as=0.487 pd=3.94 ps=3.94
XICN2    CB2    CODE2  VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.84 l=0.5         ad=0.244 as=0.244 pd=2.26 ps=2.26
XICP2    CB2    CODE2  VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15        ad=0.487 as=0.487 pd=3.94 ps=3.94
XICN1    CB1    CODE1  VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.84 l=0.5         ad=0.244 as=0.244 pd=2.26 ps=2.26
XICP1    CB1    CODE1  VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15        ad=0.487 as=0.487 pd=3.94 ps=3.94
XICN0    CB0    CODE0  VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.84 l=0.5         ad=0.244 as=0.244 pd=2.26 ps=2.26
XICP0    CB0    CODE0  VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15        ad=0.487 as=0.487 pd=3.94 ps=3.94

* ------------------------------------------------------------------------
* Transmission-gate tree
* ------------------------------------------------------------------------
* CODE0 picks between neighbouring taps, CODE5 makes the last choice. The
* taps sit at 0.25 to 1.0 V, so LVT devices carry both halves of each gate.
XA0_0N   T0     CB0    N1_0   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42  $ load is one gate, minimum size
XA0_0P   T0     CODE0  N1_0   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_0N   T1     CODE0  N1_0   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_0P   T1     CB0    N1_0   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_1N   T2     CB0    N1_1   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_1P   T2     CODE0  N1_1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_1N   T3     CODE0  N1_1   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_1P   T3     CB0    N1_1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_2N   T4     CB0    N1_2   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_2P   T4     CODE0  N1_2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_2N   T5     CODE0  N1_2   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_2P   T5     CB0    N1_2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_3N   T6     CB0    N1_3   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_3P   T6     CODE0  N1_3   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_3N   T7     CODE0  N1_3   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_3P   T7     CB0    N1_3   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_4N   T8     CB0    N1_4   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_4P   T8     CODE0  N1_4   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_4N   T9     CODE0  N1_4   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_4P   T9     CB0    N1_4   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_5N   T10    CB0    N1_5   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_5P   T10    CODE0  N1_5   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_5N   T11    CODE0  N1_5   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_5P   T11    CB0    N1_5   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_6N   T12    CB0    N1_6   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_6P   T12    CODE0  N1_6   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_6N   T13    CODE0  N1_6   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_6P   T13    CB0    N1_6   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_7N   T14    CB0    N1_7   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_7P   T14    CODE0  N1_7   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_7N   T15    CODE0  N1_7   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_7P   T15    CB0    N1_7   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_8N   T16    CB0    N1_8   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_8P   T16    CODE0  N1_8   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_8N   T17    CODE0  N1_8   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_8P   T17    CB0    N1_8   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_9N   T18    CB0    N1_9   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_9P   T18    CODE0  N1_9   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_9N   T19    CODE0  N1_9   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_9P   T19    CB0    N1_9   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_10N  T20    CB0    N1_10  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_10P  T20    CODE0  N1_10  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_10N  T21    CODE0  N1_10  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_10P  T21    CB0    N1_10  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_11N  T22    CB0    N1_11  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_11P  T22    CODE0  N1_11  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_11N  T23    CODE0  N1_11  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_11P  T23    CB0    N1_11  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_12N  T24    CB0    N1_12  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_12P  T24    CODE0  N1_12  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_12N  T25    CODE0  N1_12  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_12P  T25    CB0    N1_12  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_13N  T26    CB0    N1_13  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_13P  T26    CODE0  N1_13  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_13N  T27    CODE0  N1_13  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_13P  T27    CB0    N1_13  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_14N  T28    CB0    N1_14  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_14P  T28    CODE0  N1_14  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_14N  T29    CODE0  N1_14  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_14P  T29    CB0    N1_14  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_15N  T30    CB0    N1_15  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_15P  T30    CODE0  N1_15  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_15N  T31    CODE0  N1_15  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_15P  T31    CB0    N1_15  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_16N  T32    CB0    N1_16  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_16P  T32    CODE0  N1_16  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_16N  T33    CODE0  N1_16  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_16P  T33    CB0    N1_16  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_17N  T34    CB0    N1_17  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_17P  T34    CODE0  N1_17  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_17N  T35    CODE0  N1_17  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_17P  T35    CB0    N1_17  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_18N  T36    CB0    N1_18  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_18P  T36    CODE0  N1_18  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_18N  T37    CODE0  N1_18  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_18P  T37    CB0    N1_18  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_19N  T38    CB0    N1_19  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_19P  T38    CODE0  N1_19  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_19N  T39    CODE0  N1_19  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_19P  T39    CB0    N1_19  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_20N  T40    CB0    N1_20  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_20P  T40    CODE0  N1_20  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_20N  T41    CODE0  N1_20  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_20P  T41    CB0    N1_20  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_21N  T42    CB0    N1_21  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_21P  T42    CODE0  N1_21  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_21N  T43    CODE0  N1_21  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_21P  T43    CB0    N1_21  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_22N  T44    CB0    N1_22  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_22P  T44    CODE0  N1_22  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_22N  T45    CODE0  N1_22  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_22P  T45    CB0    N1_22  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_23N  T46    CB0    N1_23  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_23P  T46    CODE0  N1_23  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_23N  T47    CODE0  N1_23  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_23P  T47    CB0    N1_23  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_24N  T48    CB0    N1_24  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_24P  T48    CODE0  N1_24  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_24N  T49    CODE0  N1_24  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_24P  T49    CB0    N1_24  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_25N  T50    CB0    N1_25  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_25P  T50    CODE0  N1_25  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_25N  T51    CODE0  N1_25  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_25P  T51    CB0    N1_25  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_26N  T52    CB0    N1_26  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_26P  T52    CODE0  N1_26  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_26N  T53    CODE0  N1_26  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_26P  T53    CB0    N1_26  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_27N  T54    CB0    N1_27  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_27P  T54    CODE0  N1_27  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_27N  T55    CODE0  N1_27  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_27P  T55    CB0    N1_27  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_28N  T56    CB0    N1_28  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_28P  T56    CODE0  N1_28  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_28N  T57    CODE0  N1_28  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_28P  T57    CB0    N1_28  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_29N  T58    CB0    N1_29  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_29P  T58    CODE0  N1_29  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_29N  T59    CODE0  N1_29  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_29P  T59    CB0    N1_29  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_30N  T60    CB0    N1_30  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_30P  T60    CODE0  N1_30  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_30N  T61    CODE0  N1_30  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_30P  T61    CB0    N1_30  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_31N  T62    CB0    N1_31  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0_31P  T62    CODE0  N1_31  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_31N  T63    CODE0  N1_31  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0_31P  T63    CB0    N1_31  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_0N   N1_0   CB1    N2_0   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_0P   N1_0   CODE1  N2_0   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_0N   N1_1   CODE1  N2_0   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_0P   N1_1   CB1    N2_0   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_1N   N1_2   CB1    N2_1   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_1P   N1_2   CODE1  N2_1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_1N   N1_3   CODE1  N2_1   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_1P   N1_3   CB1    N2_1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_2N   N1_4   CB1    N2_2   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_2P   N1_4   CODE1  N2_2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_2N   N1_5   CODE1  N2_2   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_2P   N1_5   CB1    N2_2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_3N   N1_6   CB1    N2_3   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_3P   N1_6   CODE1  N2_3   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_3N   N1_7   CODE1  N2_3   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_3P   N1_7   CB1    N2_3   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_4N   N1_8   CB1    N2_4   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_4P   N1_8   CODE1  N2_4   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_4N   N1_9   CODE1  N2_4   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_4P   N1_9   CB1    N2_4   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_5N   N1_10  CB1    N2_5   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_5P   N1_10  CODE1  N2_5   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_5N   N1_11  CODE1  N2_5   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_5P   N1_11  CB1    N2_5   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_6N   N1_12  CB1    N2_6   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_6P   N1_12  CODE1  N2_6   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_6N   N1_13  CODE1  N2_6   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_6P   N1_13  CB1    N2_6   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_7N   N1_14  CB1    N2_7   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_7P   N1_14  CODE1  N2_7   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_7N   N1_15  CODE1  N2_7   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_7P   N1_15  CB1    N2_7   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_8N   N1_16  CB1    N2_8   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_8P   N1_16  CODE1  N2_8   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_8N   N1_17  CODE1  N2_8   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_8P   N1_17  CB1    N2_8   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_9N   N1_18  CB1    N2_9   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_9P   N1_18  CODE1  N2_9   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_9N   N1_19  CODE1  N2_9   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_9P   N1_19  CB1    N2_9   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_10N  N1_20  CB1    N2_10  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_10P  N1_20  CODE1  N2_10  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_10N  N1_21  CODE1  N2_10  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_10P  N1_21  CB1    N2_10  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_11N  N1_22  CB1    N2_11  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_11P  N1_22  CODE1  N2_11  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_11N  N1_23  CODE1  N2_11  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_11P  N1_23  CB1    N2_11  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_12N  N1_24  CB1    N2_12  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_12P  N1_24  CODE1  N2_12  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_12N  N1_25  CODE1  N2_12  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_12P  N1_25  CB1    N2_12  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_13N  N1_26  CB1    N2_13  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_13P  N1_26  CODE1  N2_13  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_13N  N1_27  CODE1  N2_13  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_13P  N1_27  CB1    N2_13  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_14N  N1_28  CB1    N2_14  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_14P  N1_28  CODE1  N2_14  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_14N  N1_29  CODE1  N2_14  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_14P  N1_29  CB1    N2_14  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_15N  N1_30  CB1    N2_15  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1_15P  N1_30  CODE1  N2_15  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_15N  N1_31  CODE1  N2_15  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1_15P  N1_31  CB1    N2_15  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_0N   N2_0   CB2    N3_0   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_0P   N2_0   CODE2  N3_0   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_0N   N2_1   CODE2  N3_0   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_0P   N2_1   CB2    N3_0   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_1N   N2_2   CB2    N3_1   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_1P   N2_2   CODE2  N3_1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_1N   N2_3   CODE2  N3_1   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_1P   N2_3   CB2    N3_1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_2N   N2_4   CB2    N3_2   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_2P   N2_4   CODE2  N3_2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_2N   N2_5   CODE2  N3_2   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_2P   N2_5   CB2    N3_2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_3N   N2_6   CB2    N3_3   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_3P   N2_6   CODE2  N3_3   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_3N   N2_7   CODE2  N3_3   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_3P   N2_7   CB2    N3_3   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_4N   N2_8   CB2    N3_4   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_4P   N2_8   CODE2  N3_4   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_4N   N2_9   CODE2  N3_4   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_4P   N2_9   CB2    N3_4   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_5N   N2_10  CB2    N3_5   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_5P   N2_10  CODE2  N3_5   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_5N   N2_11  CODE2  N3_5   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_5P   N2_11  CB2    N3_5   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_6N   N2_12  CB2    N3_6   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_6P   N2_12  CODE2  N3_6   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_6N   N2_13  CODE2  N3_6   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_6P   N2_13  CB2    N3_6   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_7N   N2_14  CB2    N3_7   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2_7P   N2_14  CODE2  N3_7   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_7N   N2_15  CODE2  N3_7   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2_7P   N2_15  CB2    N3_7   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA3_0N   N3_0   CB3    N4_0   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA3_0P   N3_0   CODE3  N4_0   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3_0N   N3_1   CODE3  N4_0   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3_0P   N3_1   CB3    N4_0   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA3_1N   N3_2   CB3    N4_1   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA3_1P   N3_2   CODE3  N4_1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3_1N   N3_3   CODE3  N4_1   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3_1P   N3_3   CB3    N4_1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA3_2N   N3_4   CB3    N4_2   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA3_2P   N3_4   CODE3  N4_2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3_2N   N3_5   CODE3  N4_2   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3_2P   N3_5   CB3    N4_2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA3_3N   N3_6   CB3    N4_3   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA3_3P   N3_6   CODE3  N4_3   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3_3N   N3_7   CODE3  N4_3   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3_3P   N3_7   CB3    N4_3   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA4_0N   N4_0   CB4    N5_0   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA4_0P   N4_0   CODE4  N5_0   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB4_0N   N4_1   CODE4  N5_0   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB4_0P   N4_1   CB4    N5_0   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA4_1N   N4_2   CB4    N5_1   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA4_1P   N4_2   CODE4  N5_1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB4_1N   N4_3   CODE4  N5_1   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB4_1P   N4_3   CB4    N5_1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA5_0N   N5_0   CB5    SEL    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XA5_0P   N5_0   CODE5  SEL    VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB5_0N   N5_1   CODE5  SEL    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15        ad=0.122 as=0.122 pd=1.42 ps=1.42
XB5_0P   N5_1   CB5    SEL    VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35        ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* Output follower
* ------------------------------------------------------------------------
* five copies of XMF in their own n-well on VFB, so the gain is near 1
XOF0     VSS    SEL    VFB    VFB  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5            ad=0.58 as=0.58 pd=4.58 ps=4.58
XOF1     VSS    SEL    VFB    VFB  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5            ad=0.58 as=0.58 pd=4.58 ps=4.58
XOF2     VSS    SEL    VFB    VFB  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5            ad=0.58 as=0.58 pd=4.58 ps=4.58
XOF3     VSS    SEL    VFB    VFB  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5            ad=0.58 as=0.58 pd=4.58 ps=4.58
XOF4     VSS    SEL    VFB    VFB  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5            ad=0.58 as=0.58 pd=4.58 ps=4.58
XOS      VFB    VPO    VDD    VDD  sky130_fd_pr__pfet_01v8      w=24 l=1 nf=20       ad=3.48 as=3.83 pd=29.8 ps=32.8  $ 15 uA, saturated up to 1.5 V at ss

* ------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------
* n-wells of XMF and XOF, then routing
CNWM     RF     VSS    3f
CNWO     VFB    VSS    6f
CWC5     CODE5  VSS    8f
CWB5     CB5    VSS    8f
CWC4     CODE4  VSS    8f
CWB4     CB4    VSS    8f
CWC3     CODE3  VSS    8f
CWB3     CB3    VSS    8f
CWC2     CODE2  VSS    8f
CWB2     CB2    VSS    8f
CWC1     CODE1  VSS    8f
CWB1     CB1    VSS    8f
CWC0     CODE0  VSS    8f
CWB0     CB0    VSS    8f
CWT      T32    VSS    5f
CWS      SEL    VSS    3f
CWF      VFB    VSS    10f

.ends ilcm_dac
