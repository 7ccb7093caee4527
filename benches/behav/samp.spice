* ------------------------------------------------------------------------
* samp.spice    behavioural sampler for loop bring-up
* ------------------------------------------------------------------------
.subckt ilcm_samp VDD VSS CKS D BB
.model rx     adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tx     dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model ff     d_dff(clk_delay=50p set_delay=50p reset_delay=50p)
Arx   [CKS D] [ck_d d_d] rx
Aff   d_d ck_d nul nul q qn ff
Anul  nul zero
.model zero   d_pulldown
Atx   [q] [BB] tx
.ends ilcm_samp
