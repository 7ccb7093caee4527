* ------------------------------------------------------------------------
* inj.spice    behavioural pulse generator for loop bring-up
* ------------------------------------------------------------------------
* Receiver and delays as XSPICE gates with explicit delays. INJ is 80 ps
* wide, CKS0 rises at the pulse centre.
.subckt ilcm_inj VDD VSS VBN VBP REF INJEN CT VPW INJ CKS0 CK4
.model rx     adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tx     dac_bridge(out_low=0 out_high={vdd} t_rise=25p t_fall=25p)
.model buf30  d_buffer(rise_delay=30p fall_delay=30p)
.model dly120 d_inverter(rise_delay=80p fall_delay=80p)
.model dly60  d_buffer(rise_delay=40p fall_delay=40p)
.model and3   d_and(rise_delay=20p fall_delay=20p)
.model half   d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
Arx   [REF INJEN] [ref_d en_d] rx
Abuf  ref_d ref_b buf30
Adly  ref_b ref_n dly120
Aand  [ref_b ref_n en_d] pulse_d and3
Ahalf ref_b cks_h dly60
Acks  cks_h cks_d buf20
.model buf20  d_buffer(rise_delay=20p fall_delay=20p)
Ad1   q1n ref_b nul1 nul1 q1 q1n half
Ad2   q2n q1  nul1 nul1 q2 q2n half
Anul  nul1 zero
.model zero   d_pulldown
Atx   [pulse_d cks_d q2] [INJ CKS0 CK4] tx
.ends ilcm_inj
