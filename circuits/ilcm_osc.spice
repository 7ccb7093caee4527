* ------------------------------------------------------------------------
* ilcm_osc.spice    Class-C LC core with feedback-capacitance knob
* ------------------------------------------------------------------------

.subckt ilcm_osc VDD VSS VBN OUTP OUTN CT VPW INJ VFB BAND3 BAND2 BAND1 BAND0

* ------------------------------------------------------------------------
* Cross-coupled pair and tail
* ------------------------------------------------------------------------
* Junction areas assume 0.5 um of diffusion between fingers, shared.

* pair: L=0.18 halves gds, which counts as tank loss
XMP   OUTP GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.18 nf=24 ad=30 as=30 pd=132 ps=132
XMN   OUTN GN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.18 nf=24 ad=30 as=30 pd=132 ps=132

* tail: 21 units of VBN, 1.05 mA on band 0, which holds the start margin
* at 2.1 (ss) with the divider's and buffer's inputs on the tank
XMT   TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=84 l=1 nf=21 ad=21 as=21 pd=94 ps=94

* Band segments add half a unit a band, 1.4 mA on band 15. The tank's
* parallel resistance falls with its capacitance, so a tail that grows with
* the band holds the amplitude near 1.0 V differential peak on every band
* and leaves the lowest band its start margin.
XMT0  TT0  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XST0  TAIL BAND0 TT0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMT1  TT1  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XST1  TAIL BAND1 TT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMT2  TT2  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2 as=2 pd=9 ps=9
XST2  TAIL BAND2 TT2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMT3  TT3  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4 as=4 pd=18 ps=18
XST3  TAIL BAND3 TT3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2 as=2 pd=9 ps=9

* tail capacitor: 2.1 pF keeps the pair in short conduction pulses
XCT   TAIL VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ------------------------------------------------------------------------
* Centre tap
* ------------------------------------------------------------------------
* CT sits one LVT NMOS Vgs below VDD. The injection switch is the same
* device in the same p-well with its gate at VDD, so at the crossing it sees
* this diode's Vgs and body bias at every corner.

* diode: 20 uA/um at 1.2 mA, Vov 0.10 to 0.24 V
XMC   VDD VDD CT VPW sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=15 ad=15 as=15 pd=67.5 ps=67.5
* decoupling: 2.1 pF against the pair's second-harmonic current
XCC   CT VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* P-well at 0.7 CT, about 50 kohm in ten equal segments. A trough of 0.5 V
* below CT then forward-biases the switch drains by 0.5 - 0.3 CT at most.
XRV1  VSS  PW1  VSS sky130_fd_pr__res_high_po_0p35 l=4.6
XRV2  PW1  PW2  VSS sky130_fd_pr__res_high_po_0p35 l=4.6
XRV3  PW2  PW3  VSS sky130_fd_pr__res_high_po_0p35 l=4.6
XRV4  PW3  PW4  VSS sky130_fd_pr__res_high_po_0p35 l=4.6
XRV5  PW4  PW5  VSS sky130_fd_pr__res_high_po_0p35 l=4.6
XRV6  PW5  PW6  VSS sky130_fd_pr__res_high_po_0p35 l=4.6
XRV7  PW6  VPW  VSS sky130_fd_pr__res_high_po_0p35 l=4.6
XRV8  VPW  PW8  VSS sky130_fd_pr__res_high_po_0p35 l=4.6
XRV9  PW8  PW9  VSS sky130_fd_pr__res_high_po_0p35 l=4.6
XRV10 PW9  CT   VSS sky130_fd_pr__res_high_po_0p35 l=4.6
* 1 pF against the second-harmonic pull of the drain junctions
XCV   VPW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------
* A replica of one pair device at 50 uA (1/15 of its width) sits on a
* 6 kohm foot, so the tail node starts near 0.32 V, enough for the mirror.
* VGB is 1.01 V at tt (1.05 V ss, 0.97 V ff).

* unit copy of VBN, turned up by a PMOS mirror; the 9/8 ratio feeds the
* knob's divider as well as the replica
XMB1  NB1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1 as=1 pd=5 ps=5
XMB2  NB1 NB1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2 as=2 pd=9 ps=9
XMB3  VGB NB1 VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.3 as=2.3 pd=10 ps=10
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
* is 0.65 with the section off (AC, tt) and rises as it turns on.

* fixed Cf: 447 fF, the knob's low end
XCFP  OUTN GP sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8
XCFN  OUTP GN sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8

* knob sections: 655 fF each side of the switch, 330 fF in series when on
XKAP  OUTN KXP sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
XKBP  KYP  GP  sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
XKAN  OUTP KXN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
XKBN  KYN  GN  sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
* switches: LVT, so that the knob still turns within the DAC's range with
* its nodes at 0.46 V; about 45 ohm at VFB = 1.4 V against 120 ohm of
* section reactance
XKSP  KXP VFBI KYP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=15 as=15 pd=66 ps=66
XKSN  KXN VFBI KYN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=15 as=15 pd=66 ps=66

* The switch gates draw a second-harmonic current that rippled the DAC
* output by +-70 mV, so they hang on 1 pF. The 1 pF alone sets the gate
* ripple, and the 1 kohm feed keeps the knob's settling near the DAC's
* own, where 20 kohm gave a 24 ns time constant.
XRFB  VFB VFBI VSS sky130_fd_pr__res_high_po_0p69 l=1  $ 1 kohm
XCFB  VFBI VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Switch nodes sit at 0.45 of VGB (0.46 V tt), so a trough of the swing
* stays above about -0.1 V and the junctions stay off.
XRKA  VGB  NK   VSS sky130_fd_pr__res_high_po_0p35 l=120
XRKB  NK   VSS  VSS sky130_fd_pr__res_high_po_0p35 l=100
XCK   NK   VSS  sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRKXP NK   KXP  VSS sky130_fd_pr__res_high_po_0p35 l=46
XRKYP NK   KYP  VSS sky130_fd_pr__res_high_po_0p35 l=46
XRKXN NK   KXN  VSS sky130_fd_pr__res_high_po_0p35 l=46
XRKYN NK   KYN  VSS sky130_fd_pr__res_high_po_0p35 l=46

* ------------------------------------------------------------------------
* Band bank
* ------------------------------------------------------------------------
* Each bit is a MIM per side with an NMOS switch between them. The switch
* nodes are pulled to the inverted bit through 40 kohm. The inverter's PMOS
* runs from CT, so an open switch rests at CT and peaks with the drains,
* never at VDD plus the swing. Switches are three times the width that Q
* alone would need because at 105 C their resistance on band 15 cost 11% of
* the start margin. The bank is 11% below its fit for the former amplitude,
* because with a flat amplitude the top band's step grew to 1.71% at ss.

* bit 0: 17.3 fF a side
XA0P  OUTP BA0 sky130_fd_pr__cap_mim_m3_1 w=2.76 l=2.76
XA0N  OUTN BB0 sky130_fd_pr__cap_mim_m3_1 w=2.76 l=2.76
XS0   BA0 BAND0 BB0 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.5 as=1.5 pd=6.5 ps=6.5
XR0A  BA0 BI0 VSS sky130_fd_pr__res_high_po_0p35 l=37
XR0B  BB0 BI0 VSS sky130_fd_pr__res_high_po_0p35 l=37
XI0N  BI0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XI0P  BI0 BAND0 CT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6

* bit 1: 34.7 fF a side
XA1P  OUTP BA1 sky130_fd_pr__cap_mim_m3_1 w=3.98 l=3.98
XA1N  OUTN BB1 sky130_fd_pr__cap_mim_m3_1 w=3.98 l=3.98
XS1   BA1 BAND1 BB1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3 as=3 pd=13 ps=13
XR1A  BA1 BI1 VSS sky130_fd_pr__res_high_po_0p35 l=37
XR1B  BB1 BI1 VSS sky130_fd_pr__res_high_po_0p35 l=37
XI1N  BI1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XI1P  BI1 BAND1 CT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6

* bit 2: 69.5 fF a side
XA2P  OUTP BA2 sky130_fd_pr__cap_mim_m3_1 w=5.71 l=5.71
XA2N  OUTN BB2 sky130_fd_pr__cap_mim_m3_1 w=5.71 l=5.71
XS2   BA2 BAND2 BB2 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6 as=6 pd=26 ps=26
XR2A  BA2 BI2 VSS sky130_fd_pr__res_high_po_0p35 l=37
XR2B  BB2 BI2 VSS sky130_fd_pr__res_high_po_0p35 l=37
XI2N  BI2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XI2P  BI2 BAND2 CT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6

* bit 3: 136 fF a side
XA3P  OUTP BA3 sky130_fd_pr__cap_mim_m3_1 w=8.05 l=8.05
XA3N  OUTN BB3 sky130_fd_pr__cap_mim_m3_1 w=8.05 l=8.05
XS3   BA3 BAND3 BB3 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=12 as=12 pd=52 ps=52
XR3A  BA3 BI3 VSS sky130_fd_pr__res_high_po_0p35 l=37
XR3B  BB3 BI3 VSS sky130_fd_pr__res_high_po_0p35 l=37
XI3N  BI3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XI3P  BI3 BAND3 CT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6

* fixed tank capacitance: 72 fF, sets the top band with the divider's and
* buffer's inputs on the tank
XCTP  OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
XCTN  OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85

* ------------------------------------------------------------------------
* Injection switch
* ------------------------------------------------------------------------
* 8 um gives a correction near 0.19 per pulse at tt with the 110 ps gate
* pulse and 0.9 to 1.0 V of differential swing. Its gate, overlap and wire
* load the pulse driver with about 16 fF.

XMI   OUTP INJ OUTN VPW sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2 as=2 pd=9 ps=9
* P-well of XMC and XMI to deep n-well, 200 um2 and 60 um, held at its
* capacitance. The kit's pw2dn diode stalls every transient that holds it
* (about 15 Newton iterations a step), and this junction stays reverse-biased
* by 0.8 V or more, which the injection bench checks.
CDPW  VPW VDD 71f
* deep n-well to substrate
XDNW  VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=250 perim=64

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
