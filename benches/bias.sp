bias block from enable with its real loads
* band comes from the stage's parameters. The oscillator core is the real one with its coil, so
* every tap carries its couplers, varactor gates and bypass, and VB_TEMP its temperature varactors
* and the bank's tcomp feeds. The core's own EN is tied low: its tail stays off and the tank does
* not oscillate, which keeps the transient cheap; the core's loads on the taps are the same.
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)} bit3={floor(band/8)}
.param t_start=1u

Vcore vdd_core 0 {vdd}

* enable rises at t = 0 through the logic's output impedance; START is high from enable to the
* end of the 1 us start step. The operating point (the settled levels) takes the dc values:
* EN high, START low.
Ven ensrc 0 dc {vdd} pwl(0 0 100p {vdd})
Ren ensrc en 1k
Vstart startsrc 0 dc 0 pwl(0 0 100p {vdd} {t_start} {vdd} {t_start+100p} 0)
Rstart startsrc start 1k
Vcoreen coreensrc 0 0
Rcoreen coreensrc core_en 1k

* band code as in the tuning decks
Vb0 b0src 0 {bit0*vdd}
Rb0 b0src band0 1k
Vb1 b1src 0 {bit1*vdd}
Rb1 b1src band1 1k
Vb2 b2src 0 {bit2*vdd}
Rb2 b2src band2 1k
Vb3 b3src 0 {bit3*vdd}
Rb3 b3src band3 1k

* control held at V_mid through the hold's drive resistor, with the filter's c2
Vctrl ctrlsrc 0 {0.472*vdd}
Rctrl ctrlsrc vctrl 1k
Xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* bias, oscillator core and coil
Xbias en start nbias iunit vb_var0 vb_var1 vb_var2 vb_temp vdd_core 0 bias
Xosc tp tn vctrl vb_var0 vb_var1 vb_var2 vb_temp band0 band1 band2 band3 nbias core_en vdd_core 0 osc_core
Xcoil tp tn vdd_core coil

* the pump's unit-current input, with an ammeter
Viunit iunit iunit_d 0
Xpumpdiode iunit_d iunit_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* a test current into the filter's raw node, zero but in the small-signal sweep, for the corner of
* VB_TEMP's filter with the core's load on it
Iraw 0 xbias.traw dc 0 ac 1u

.option rshunt=1e12
.control
op
let op_vb_var0 = v(vb_var0)
let op_vb_var1 = v(vb_var1)
let op_vb_var2 = v(vb_var2)
let op_vb_temp = v(vb_temp)
let op_nbias = v(nbias)
let op_iunit = i(viunit)
let op_supply = -i(vcore)
print op_vb_var0 op_vb_var1 op_vb_var2 op_vb_temp op_nbias op_iunit op_supply
ac dec 40 1k 10meg
let filter_gain = abs(v(vb_temp)/v(xbias.traw))
meas ac vb_temp_corner_hz when filter_gain=0.70710678 fall=1
tran 1n 3u 0 5n
wrdata bias_wave.txt v(vb_var0) v(vb_var1) v(vb_var2) v(vb_temp) v(nbias)
.endc
.end
