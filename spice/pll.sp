* giatank analog top: every analog block, with the logic's codes as ports
.subckt pll REF EN START PFD_EN PUMP_EN BAND0 BAND1 BAND2 BAND3 TRIM0 TRIM1 TRIM2 SEL0 SEL1 HOLD
+ CLKP CLKN P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 LOCKWIN VCTRL TP TN VDD VSS

* bias and oscillator
xbias EN START NBIAS IUNIT VB_VAR0 VB_VAR1 VB_VAR2 VB_TEMP VDD VSS bias
xosc TP TN VCTRL VB_VAR0 VB_VAR1 VB_VAR2 VB_TEMP BAND0 BAND1 BAND2 BAND3 NBIAS EN VDD VSS osc_core
xcoil TP TN VDD coil

* buffers and dividers
xbuf_out TP TN CLKP CLKN VDD VSS buf_out
xbuf_div TP TN CK VDD VSS buf_div
xdiv2 CK DIV2 DIV2B VDD VSS div2
xdiv12 DIV2 P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 VDD VSS div12

* detector, pump, filter, hold
xpfd REF P0 PFD_EN UP DN UPB DNB LOCKWIN VDD VSS pfd
xcp UP DN UPB DNB BAND2 BAND3 TRIM0 TRIM1 TRIM2 IUNIT VCTRL PUMP_EN VDD VSS cp
xlpf VCTRL VSS lpf
xhold VCTRL SEL0 SEL1 HOLD VDD VSS hold
.ends pll
