* ------------------------------------------------------------------------
* buf.spice    behavioural lane buffer for loop bring-up
* ------------------------------------------------------------------------
.subckt ilcm_buf VDD VSS VBN INP INN REFIN BYP LANEP LANEN
Bp    lp 0 V = 1.4 + 0.25*tanh(v(INP,INN)/0.1)
Bn    ln 0 V = 1.4 - 0.25*tanh(v(INP,INN)/0.1)
Rp    lp LANEP 100
Rn    ln LANEN 100
.ends ilcm_buf
