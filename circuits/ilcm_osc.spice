* ------------------------------------------------------------------------
* ilcm_osc.spice    Class-C LC core with feedback-capacitance knob
* ------------------------------------------------------------------------

.subckt ilcm_osc VDD VSS VBN OUTP OUTN CT INJ VFB BAND3 BAND2 BAND1 BAND0

* ------------------------------------------------------------------------
* Cross-coupled pair and tail
* ------------------------------------------------------------------------
* Junction areas assume 0.5 um of diffusion between fingers, shared.

* pair: 13 mS at 0.75 mA; L=0.18 halves gds, which counts as tank loss
XMP   OUTP GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.18 nf=24 ad=30 as=30 pd=132 ps=132
XMN   OUTN GN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.18 nf=24 ad=30 as=30 pd=132 ps=132

* tail: 30 units of VBN, 1.5 mA
XMT   TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=30 as=30 pd=132 ps=132
* tail capacitor: 2.1 pF keeps the pair in short conduction pulses
XCT   TAIL VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ------------------------------------------------------------------------
* Centre tap
* ------------------------------------------------------------------------

* diode drop: CT = VDD - Vsg, 1.18 V at 1.5 mA (1.10 V ss, 1.28 V ff)
XMC   CT CT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=50 as=50 pd=210 ps=210
* decoupling: 2.1 pF against the pair's second-harmonic current
XCC   CT VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------
* A replica of one pair device at 50 uA (1/15 of its width) sits on a
* 6 kohm foot, so the tail node starts near 0.32 V, enough for the mirror.
* VGB is 1.01 V at tt (1.05 V ss, 0.97 V ff).

* unit copy of VBN, turned up by a unit PMOS mirror
XMB1  NB1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1 as=1 pd=5 ps=5
XMB2  NB1 NB1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2 as=2 pd=9 ps=9
XMB3  VGB NB1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2 as=2 pd=9 ps=9
* replica: 120 um / 15, same current density as the pair at start-up
XMB4  VGB VGB NFOOT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.18 nf=2 ad=2 as=2 pd=9 ps=9
* foot: 17 squares, 0.32 V at 50 uA
XRB   NFOOT VSS VSS sky130_fd_pr__res_high_po_0p35 l=5.9
* decoupling: 0.5 pF
XCB   VGB VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* gate feeds: 10 kohm, about 2% of the tank's loss
XRGP  VGB GP VSS sky130_fd_pr__res_high_po_0p35 l=9.2
XRGN  VGB GN VSS sky130_fd_pr__res_high_po_0p35 l=9.2

* ------------------------------------------------------------------------
* Feedback capacitance
* ------------------------------------------------------------------------
* Cb, everything on a gate node to ground (pair Cgs, Cgd with its Miller
* factor, feed resistor, section junctions), is about 240 fF. k = Cf/(Cf+Cb)
* runs from 0.65 with the section off to 0.73 with it on (AC, tt).

* fixed Cf: 447 fF, the knob's low end
XCFP  OUTN GP sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8
XCFN  OUTP GN sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8

* knob sections: 595 fF each side of the switch, 300 fF in series when on
XKAP  OUTN KXP sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
XKBP  KYP  GP  sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
XKAN  OUTP KXN sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
XKBN  KYN  GN  sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
* switches: about 19 ohm at VFB = VDD, against 130 ohm of section reactance
XKSP  KXP VFBI KYP VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=12.5 as=12.5 pd=55 ps=55
XKSN  KXN VFBI KYN VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=12.5 as=12.5 pd=55 ps=55

* The switch gates draw a second-harmonic current that rippled the DAC
* output by +-70 mV, so they hang on 1 pF behind 20 kohm.
XRFB  VFB VFBI VSS sky130_fd_pr__res_high_po_0p35 l=18.3
XCFB  VFBI VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Switch nodes sit at the replica foot (0.32 V) through 50 kohm each, so
* the knob acts from VFB of about 0.6 V and the junctions stay nearly off.
XRKXP NFOOT KXP VSS sky130_fd_pr__res_high_po_0p35 l=46
XRKYP NFOOT KYP VSS sky130_fd_pr__res_high_po_0p35 l=46
XRKXN NFOOT KXN VSS sky130_fd_pr__res_high_po_0p35 l=46
XRKYN NFOOT KYN VSS sky130_fd_pr__res_high_po_0p35 l=46

* ------------------------------------------------------------------------
* Band bank
* ------------------------------------------------------------------------
* Each bit is a MIM per side with an NMOS switch between them. The switch
* nodes are pulled to the inverted bit through 40 kohm. The inverter's PMOS
* runs from CT, so an open switch rests at CT and peaks with the drains,
* never at VDD plus the swing. Switches are three times the width that Q
* alone would need because at 105 C their resistance on band 15 cost 11% of
* the start margin.

* bit 0: 19 fF a side
XA0P  OUTP BA0 sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92
XA0N  OUTN BB0 sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92
XS0   BA0 BAND0 BB0 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.5 as=1.5 pd=6.5 ps=6.5
XR0A  BA0 BI0 VSS sky130_fd_pr__res_high_po_0p35 l=37
XR0B  BB0 BI0 VSS sky130_fd_pr__res_high_po_0p35 l=37
XI0N  BI0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XI0P  BI0 BAND0 CT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6

* bit 1: 38 fF a side
XA1P  OUTP BA1 sky130_fd_pr__cap_mim_m3_1 w=4.21 l=4.21
XA1N  OUTN BB1 sky130_fd_pr__cap_mim_m3_1 w=4.21 l=4.21
XS1   BA1 BAND1 BB1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3 as=3 pd=13 ps=13
XR1A  BA1 BI1 VSS sky130_fd_pr__res_high_po_0p35 l=37
XR1B  BB1 BI1 VSS sky130_fd_pr__res_high_po_0p35 l=37
XI1N  BI1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XI1P  BI1 BAND1 CT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6

* bit 2: 77 fF a side
XA2P  OUTP BA2 sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XA2N  OUTN BB2 sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XS2   BA2 BAND2 BB2 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6 as=6 pd=26 ps=26
XR2A  BA2 BI2 VSS sky130_fd_pr__res_high_po_0p35 l=37
XR2B  BB2 BI2 VSS sky130_fd_pr__res_high_po_0p35 l=37
XI2N  BI2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XI2P  BI2 BAND2 CT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6

* bit 3: 150 fF a side, trimmed for an even step into band 8
XA3P  OUTP BA3 sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52
XA3N  OUTN BB3 sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52
XS3   BA3 BAND3 BB3 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=12 as=12 pd=52 ps=52
XR3A  BA3 BI3 VSS sky130_fd_pr__res_high_po_0p35 l=37
XR3B  BB3 BI3 VSS sky130_fd_pr__res_high_po_0p35 l=37
XI3N  BI3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XI3P  BI3 BAND3 CT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6

* fixed tank capacitance: 58 fF, sets the top band
XCTP  OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=5.24 l=5.24
XCTN  OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=5.24 l=5.24

* ------------------------------------------------------------------------
* Injection switch
* ------------------------------------------------------------------------
* The p-well is tied to CT inside a deep n-well on VDD, so the threshold
* sees no body effect at a 1.2 V source. W=24 gives a phase correction of
* 0.36 per pulse at tt with a 120 ps pulse of 40 ps edges. INJ loads the
* pulse driver with about 37 fF (gate and overlap 32 fF, wire 5 fF).

XMI   OUTP INJ OUTN CT sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=6 as=6 pd=26 ps=26
* p-well to deep n-well, 10 x 10 um
XDPW  CT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
* deep n-well to substrate
XDNW  VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=150 perim=50

* ------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------

CWOP  OUTP VSS 8f
CWON  OUTN VSS 8f
CWGP  GP   VSS 3f
CWGN  GN   VSS 3f
CWFB  VFB  VSS 5f
CWIJ  INJ  VSS 5f

.ends ilcm_osc
