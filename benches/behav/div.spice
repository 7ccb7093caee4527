* ------------------------------------------------------------------------
* div.spice    behavioural divider for loop bring-up
* ------------------------------------------------------------------------
* Toggle chain with explicit delays. CKS is CKS0 through the same delay as
* the tank crossing to D16I. POL and SLIP are not modelled.
.subckt ilcm_div VDD VSS VBN INP INN CKS0 POL SLIP D16I D16Q D64 CKS
.model rxd    adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model rxc    adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tx     dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model tog    d_dff(clk_delay=40p set_delay=40p reset_delay=40p)
.model dcks   d_buffer(rise_delay=160p fall_delay=160p)
Ain   [%vd(INP INN)] [clk_d] rxd
Acks  [CKS0] [cks0_d] rxc
A2    q2n  clk_d nul nul q2  q2n  tog
A4    q4n  q2    nul nul q4  q4n  tog
A8    q8n  q4    nul nul q8  q8n  tog
A16   q16n q8    nul nul q16 q16n tog
A16q  q16  q4    nul nul q16q q16qn tog
A32   q32n q16   nul nul q32 q32n tog
A64   q64n q32   nul nul q64 q64n tog
Anul  nul  zero
.model zero   d_pulldown
Adly  cks0_d cks_d dcks
Atx   [q16 q16q q64 cks_d] [D16I D16Q D64 CKS] tx
.ends ilcm_div
