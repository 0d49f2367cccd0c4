* Eupnea-Watch bias lines for the power-amplifier channel
.subckt ew_pa_bias VDD VSS VBP PA_EN VBN2 VBP2 VCN2 VCP2

* enable
* Every PMOS here is 0.5 um long or more, because a 0.15 um PMOS leaks about 30 nA per um of
* width at ff_hot when off, which would be most of the block's current while PA_EN is low.
XMPE1 EN_B PA_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNE1 EN_B PA_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPE2 EN EN_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNE2 EN EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* unit copy
* The copy's gate stays on the shared VBP whatever PA_EN does, and only its drain is switched, so
* the shared line never sees a cold gate come and go.
XMCOPY COPY VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSWITCH VBN2 EN_B COPY VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drops a few mV at one unit

* VBN2, one diode unit at one unit current as in the shared bias
XMDIODE_N VBN2 VBN2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBP2
* Two sinks into two diodes keep the unit's density and pull the second core's 190 um2 of PMOS
* gate down from VDD within about 9 us at ss_cold. A third pair would save only 0.5 us for 0.1 uA.
XMDIODE_P1 VBP2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDIODE_P2 VBP2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINK_P1 VBP2 VBN2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSINK_P2 VBP2 VBN2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCN2, the shared bias's replica cascode over 12 poly units
XMSOURCE VCN2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCASC_N VCN2 VCN2 FOOT VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRFOOT1 FOOT FOOT1 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT2 FOOT1 FOOT2 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT3 FOOT2 FOOT3 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT4 FOOT3 FOOT4 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT5 FOOT4 FOOT5 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT6 FOOT5 FOOT6 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT7 FOOT6 FOOT7 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT8 FOOT7 FOOT8 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT9 FOOT8 FOOT9 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT10 FOOT9 FOOT10 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT11 FOOT10 FOOT11 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT12 FOOT11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=204

* VCP2
XRHEAD1 VDD HEAD1 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD2 HEAD1 HEAD2 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD3 HEAD2 HEAD3 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD4 HEAD3 HEAD4 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD5 HEAD4 HEAD5 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD6 HEAD5 HEAD6 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD7 HEAD6 HEAD7 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD8 HEAD7 HEAD8 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD9 HEAD8 HEAD9 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD10 HEAD9 HEAD10 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD11 HEAD10 HEAD11 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD12 HEAD11 HEAD VSS sky130_fd_pr__res_high_po w=0.35 l=204
XMCASC_P VCP2 VCP2 HEAD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINK VCP2 VBN2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lines to the rails while PA_EN is low, so every branch stops
XMOFF_BN VBN2 EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFF_CN VCN2 EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFF_BP VBP2 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMOFF_CP VCP2 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ew_pa_bias
