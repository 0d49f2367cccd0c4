* Eupnea-Watch monitor without its power-amplifier channel, for the long testbenches that CI runs

* The channel more than doubles the transistors of the whole monitor, and with it each whole-monitor run
* takes about five times as long on the CI machine. These testbenches run the channel off (PA_EN low),
* so we leave its analog blocks out: the logic sees PA_EN, PA_SEL and CMP2 low, and PA_RESET_N is held
* low as the channel holds it while off. The channel's own loads on VREF, VBP, RESET_N and VDD are
* left out with it; the power-amplifier testbenches run the whole monitor.
.subckt ew_monitor_without_pa VDD VSS VREF CLK RESET_N VPA PA_EN PA_SEL2 PA_SEL1 PA_SEL0 PA_RESET_N
Xmain VDD VSS VREF RESET_N VBP CMP POR_N CAL D0 D1 D2 D3 D4 CAL_DONE WAIT ew_monitor_main
Xlogic VDD VSS CLK POR_N CMP RESET_N PA_EN VSS PA_SEL2 PA_SEL1 PA_SEL0 D0 D1 D2 D3 D4 CAL CAL_DONE WAIT
+ E0 E1 E2 E3 E4 CAL2 CAL2_DONE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 ew_monitor_logic
Rpa_reset PA_RESET_N VSS 1k
.ends ew_monitor_without_pa
