Inverter and load whose kit devices carry misspelt keys
* add for ad on the nfet, Wx for W on the pfet, and a resistor with no w
Vsupply VDD 0 1.8
XMN OUT IN 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 add=0.12 as=0.12 pd=1.42 ps=1.42
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 Wx=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ mult=1
XR OUT LOAD 0 sky130_fd_pr__res_high_po l=10
XC LOAD 0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=1
.control
* an X line inside a control block is not an instance
* XM1 A B C D sky130_fd_pr__nfet_01v8 bogus=1
op
.endc
.end
