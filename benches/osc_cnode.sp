oscillator's own capacitance on vctrl, tank running
* band, dv, tsettle, twin and the levels come from the stage
.param vlevel={0.278*vdd} step=0
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)} bit3={floor(band/8)}
.csparam dv={dv}
.csparam tlevel={tsettle+twin}

* supplies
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

* two runs about each hold level from the same operating point, one held and one stepped by dv
* after tsettle; both carry the same start-up drift, which the difference of their charges
* removes, and twin is long enough for the varactor gates to settle back to their taps, so the
* result is the capacitance the loop sees at its own frequencies
Vlevel levelsrc 0 {vlevel}
Vstep ctrlsrc levelsrc pwl(0 0 {tsettle} 0 {tsettle+0.1n} {step})
Rctrl ctrlsrc ctrlsense 1k
Vsense ctrlsense vctrl 0

* oscillator, coil and bias
Xbias en start nbias iunit vb_var0 vb_var1 vb_var2 vb_temp vdd_core 0 bias
Xosc tp tn vctrl vb_var0 vb_var1 vb_var2 vb_temp band0 band1 band2 band3 nbias en vdd_core 0 osc_core
Xcoil tp tn vdd_core coil
Xpumpdiode iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffers as in the loop; the dividers do not touch vctrl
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

* kick the tank off balance
Ikick tn tp pulse(0 2m 0.1n 50p 50p 0.3n 1)
.option method=trap
* adaptive gmin stepping straight away; a step count above 1 selects spice3's fixed stepping,
* which fails at the hot corners and leaves the point to the transient fallback
.option noopiter gminsteps=1 srcsteps=1
* a 1 Tohm shunt on every node and a legal divider state as a nodeset cut the operating
* point from about a minute of gmin and source stepping to seconds
.option rshunt=1e12
.control
set appendwrite
* reset before each level, because an operating point solved from the last level's running
* tank lands on another bias state
foreach level LEVELS
  foreach size 0 $&dv
    alterparam vlevel = $level
    alterparam step = $size
    reset
    tran 2p $&tlevel 0 8.3p
    wrdata osc_cnode_wave.txt v(vctrl) i(vsense) v(tp) v(tn)
  end
end
.endc
.end
