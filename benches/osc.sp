oscillator tuning curve, one band a run
* band, tpoint and tmax come from the stage's parameters, the control levels from its LEVELS list
.param vpoint=0.85
.csparam tpoint={tpoint}
.csparam tmax={tmax}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)} bit3={floor(band/8)}

* supplies, split so the oscillator's own share can be read
Vcore vdd_core 0 {vdd}
Vload vdd_load 0 {vdd}

* logic levels through the cells' output impedance
Vben ensrc 0 {vdd}
Ren ensrc en 1k
* the start step is over: the deck starts from the operating point with the bias settled
Vstart startsrc 0 0
Rstart startsrc start 1k
Vb0 b0src 0 {bit0*vdd}
Rb0 b0src band0 1k
Vb1 b1src 0 {bit1*vdd}
Rb1 b1src band1 1k
Vb2 b2src 0 {bit2*vdd}
Rb2 b2src band2 1k
Vb3 b3src 0 {bit3*vdd}
Rb3 b3src band3 1k

* control held through the drive resistor, set for each point by the control block below
Vctrl ctrlsrc 0 {vpoint}
Rctrl ctrlsrc vctrl 1k

* the filter's c2 holds vctrl against the varactors' ripple
Xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* oscillator, coil and bias
Xbias en start nbias iunit vb_var0 vb_var1 vb_var2 vb_temp vdd_core 0 bias
Xosc tp tn vctrl vb_var0 vb_var1 vb_var2 vb_temp band0 band1 band2 band3 nbias en vdd_core 0 osc_core
Xcoil tp tn vdd_core coil

* the pump's unit-current input
Xpumpdiode iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffers and divide-by-2 as in the loop
Xbufout tp tn clkp clkn vdd_load 0 buf_out
Csampp clkp 0 100f
Csampn clkn 0 100f
Xbufdiv tp tn ck vdd_load 0 buf_div
Xdiv2 ck div2 div2b vdd_load 0 div2
* div12's own input inverter as div2's load; the counter behind it does not reach the tank
* and costs most of a point's time, so the loop deck alone carries it
Xdiv12inp div12in div2 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdiv12inn div12in div2 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Cdiv12in div12in 0 5f

* each point starts from its own operating point, so the varactor gates and their taps sit
* at their settled bias; a staircase would leave them lagging the steps by up to a microsecond
* kick the tank off balance
Ikick tn tp pulse(0 2m 0.1n 50p 50p 0.3n 1)
.option method=trap
* adaptive gmin stepping straight away; a step count above 1 selects spice3's fixed stepping,
* which fails at the hot corners and leaves the point to the transient fallback
.option noopiter gminsteps=1 srcsteps=1
* a 1 Tohm shunt on every node and a legal divider state as a nodeset cut the operating
* point from about a minute of gmin and source stepping to seconds
.option rshunt=1e12
.nodeset v(xdiv2.s3)=0
.control
set appendwrite
* reset before each point, because an operating point solved from the last point's running
* tank lands on another bias state (about 2 mA more in the core and a flat tuning curve)
foreach level LEVELS
  alterparam vpoint = $level
  reset
  tran 2p $&tpoint 0 $&tmax
  wrdata osc_wave.txt v(tp) v(tn) v(vctrl) i(vcore) i(vload) v(xosc.tail) v(xosc.bankp0) v(xosc.bankn0) v(xosc.bankp3) v(xosc.bankn3) v(xosc.varp0) v(xosc.varp2)
  * stress probes
end
.endc
.end
