* ------------------------------------------------------------------------
* bias.spice    behavioural bias for loop bring-up
* ------------------------------------------------------------------------
.subckt ilcm_bias VDD VSS VBN VBP
Iref   VBN  VSS  -50u
XMn    VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=1
Iprf   VDD  VBP  -50u
XMp    VBP  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=8 l=1
.ends ilcm_bias
