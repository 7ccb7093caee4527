* ------------------------------------------------------------------------
* dac.spice    behavioural knob DAC for loop bring-up
* ------------------------------------------------------------------------
.subckt ilcm_dac VDD VSS VBN VBP CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 BAND3 BAND2 BAND1 BAND0 VFB
Bout  vraw 0 V = {vdd}*(32*(v(CODE5)>{vdd/2})+16*(v(CODE4)>{vdd/2})+8*(v(CODE3)>{vdd/2})+4*(v(CODE2)>{vdd/2})+2*(v(CODE1)>{vdd/2})+(v(CODE0)>{vdd/2}))/63
Rout  vraw VFB 10k
Cout  VFB  0   100f
.ends ilcm_dac
