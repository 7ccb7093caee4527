* ------------------------------------------------------------------------
* osc.spice    behavioural LC core for loop bring-up
* ------------------------------------------------------------------------
* Tank capacitance follows BAND and VFB, a tanh conductance sustains about
* 1 V differential peak, and INJ closes a conductance across the tank.
.subckt ilcm_osc VDD VSS VBN OUTP OUTN CT VPW INJ VFB BAND3 BAND2 BAND1 BAND0
* p-well node of the transistor core, held for the bring-up model
Rpw   VPW VSS 1meg
.param cfix=0.560p cband=14.0f cknob=26.5f gneg=2.5m vlim=0.25 ginj=3m
Vct    CT   0  1.2
Cp     OUTP 0  {cfix}
Cn     OUTN 0  {cfix}
Bband  OUTP OUTN I = {cband/2}*(8*v(BAND3)+4*v(BAND2)+2*v(BAND1)+v(BAND0))/{vdd}*ddt(v(OUTP,OUTN))
Bknob  OUTP OUTN I = {cknob/2}*v(VFB)/{vdd}*ddt(v(OUTP,OUTN))
Bneg   OUTP OUTN I = -{gneg*vlim}*tanh(v(OUTP,OUTN)/{vlim})
Binj   OUTP OUTN I = {ginj}/(1+exp(-(v(INJ)-1.2-0.45)/0.04))*v(OUTP,OUTN)
.ends ilcm_osc
