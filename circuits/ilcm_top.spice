* ------------------------------------------------------------------------
* ilcm_top.spice    potter-ilcm analog top level
* ------------------------------------------------------------------------
* The logic (ilcm_ctrl) sits outside: BAND, CODE, INJEN, POL, SLIP and BYP
* come in, BBI, BBQ, CK4 and D64 go out. Wire loads are estimates from the
* floorplan of architecture section 2.

.subckt ilcm_top VDD VSS REF INJEN BAND3 BAND2 BAND1 BAND0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 POL SLIP BYP
+ LANEP LANEN BBI BBQ CK4 D64

* ------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------
Xbias   VDD VSS VBN VBP                              ilcm_bias
Xinj    VDD VSS VBN VBP REF INJEN CT VPW INJ CKS0 CK4 ilcm_inj
Xcoil   OUTP OUTN CT                                 ilcm_coil
Xosc    VDD VSS VBN OUTP OUTN CT VPW INJ VFB
+       BAND3 BAND2 BAND1 BAND0                      ilcm_osc
Xdiv    VDD VSS VBN OUTP OUTN CKS0 POL SLIP
+       D16I D16Q D64 CKS                            ilcm_div
* Xsampd is a dummy whose clock pin sits on D16I, so that D16I, like CKS,
* drives two pins of the sampler's input stage.
Xsampi  VDD VSS CKS D16I BBI                         ilcm_samp
Xsampq  VDD VSS CKS D16Q BBQ                         ilcm_samp
Xsampd  VDD VSS D16I VSS BBD                         ilcm_samp
Xdac    VDD VSS VBN VBP CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+       BAND3 BAND2 BAND1 BAND0 VFB                  ilcm_dac
Xbuf    VDD VSS VBN OUTP OUTN REF BYP LANEP LANEN    ilcm_buf

* ------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------
Cwoutp  OUTP  VSS  4f      $ tank to divider and buffer, 40 um
Cwoutn  OUTN  VSS  4f
Cwinj   INJ   VSS  3f      $ driver to switch, 30 um
Cwcks0  CKS0  VSS  3f
Cwcks   CKS   VSS  4f      $ to both samplers
Cwd16i  D16I  VSS  4f      $ to the sampler and the dummy, as CKS
Cwd16q  D16Q  VSS  2f
Cwvfb   VFB   VSS  5f      $ DAC beside the core, 50 um
Cwvbn   VBN   VSS  20f     $ bias trunk to every block
Cwvbp   VBP   VSS  10f

.ends ilcm_top
