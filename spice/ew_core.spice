* Eupnea-Watch comparator core, the preamplifier with its trim DAC
.include ew_preamp.spice
.include ew_trimdac.spice

.subckt ew_core VDD VSS VTAP VREF CAL VBN VBP VCN VCP D0 D1 D2 D3 D4 OUT
Xpreamp VDD VSS VTAP VREF CAL VBN VBP VCN VCP FTAP FREF OUT ew_preamp
Xtrim VDD VSS VBN CAL D0 D1 D2 D3 D4 FTAP FREF ew_trimdac
.ends ew_core
