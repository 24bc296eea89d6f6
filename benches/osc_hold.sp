oscillator at the hold block's mid level, one band a run
* band and tmax come from the stage's parameters
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)} bit3={floor(band/8)}

* supplies, split so the oscillator's own share can be read
Vcore vdd_core 0 {vdd}
Vload vdd_load 0 {vdd}

* logic levels through the cells' output impedance
Vben ensrc 0 {vdd}
Ren ensrc en 1k
Vb0 b0src 0 {bit0*vdd}
Rb0 b0src band0 1k
Vb1 b1src 0 {bit1*vdd}
Rb1 b1src band1 1k
Vb2 b2src 0 {bit2*vdd}
Rb2 b2src band2 1k
Vb3 b3src 0 {bit3*vdd}
Rb3 b3src band3 1k

* control from the hold block's mid tap, as in the logic's band table
Vsel0 sel0src 0 0
Rsel0 sel0src sel0 1k
Vsel1 sel1src 0 0
Rsel1 sel1src sel1 1k
Vhold holdsrc 0 {vdd}
Rhold holdsrc hold 1k
Xhold vctrl sel0 sel1 hold vdd_core 0 hold
Xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* oscillator, coil and bias
Xbias en nbias iunit vb_var0 vb_var1 vb_var2 vdd_core 0 bias
Xosc tp tn vctrl vb_var0 vb_var1 vb_var2 band0 band1 band2 band3 nbias en vdd_core 0 osc_core
Xcoil tp tn vdd_core coil

* the pump's unit-current input
Xpumpdiode iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffers and dividers as in the loop
Xbufout tp tn clkp clkn vdd_load 0 buf_out
Csampp clkp 0 100f
Csampn clkn 0 100f
Xbufdiv tp tn ck vdd_load 0 buf_div
Xdiv2 ck div2 div2b vdd_load 0 div2
Xdiv12 div2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 vdd_load 0 div12
Cp0 p0 0 5f
Cp1 p1 0 5f
Cp2 p2 0 5f
Cp3 p3 0 5f
Cp4 p4 0 5f
Cp5 p5 0 5f
Cp6 p6 0 5f
Cp7 p7 0 5f
Cp8 p8 0 5f
Cp9 p9 0 5f
Cp10 p10 0 5f
Cp11 p11 0 5f

* kick the tank off balance
Ikick tn tp pulse(0 2m 0.1n 50p 50p 0.3n 1)

.option method=trap
* the dividers' dynamic nodes need more operating-point steps than the defaults
.option itl1=500 gminsteps=40 srcsteps=40
* a 1 Tohm shunt on every node and a legal divider state as a nodeset cut the operating
* point from about a minute of gmin and source stepping to seconds
.option rshunt=1e12
.nodeset v(xdiv2.s3)=0 v(xdiv12.s3_0)={vdd} v(xdiv12.s3_1)={vdd} v(xdiv12.s3_2)={vdd}
+ v(xdiv12.s3_3)={vdd} v(xdiv12.s3_4)={vdd} v(xdiv12.s3_5)={vdd}
.tran 2p 25n 0 {tmax}
.control
run
wrdata osc_hold_wave.txt v(tp) v(tn) v(vctrl) i(vcore) i(vload)
.endc
.end
