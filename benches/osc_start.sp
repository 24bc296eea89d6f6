oscillator start-up from a small kick, with the loaded tank's loop gain
* band and kick come from the stage's parameters; the control level defaults to the hold's mid
* tap and a bench may step it with alterparam
.param vctrlset={0.472*vdd}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)} bit3={floor(band/8)}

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

* control held through the drive resistor
Vctrl ctrlsrc 0 {vctrlset}
Rctrl ctrlsrc vctrl 1k
Xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* oscillator, coil and bias
Xbias en start nbias iunit vb_var0 vb_var1 vb_var2 vb_temp vdd_core 0 bias
Xosc tp tn vctrl vb_var0 vb_var1 vb_var2 vb_temp band0 band1 band2 band3 nbias en vdd_core 0 osc_core
Xcoil tp tn vdd_core coil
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

* differential test current for the small-signal tank admittance, zero in the transient
Iprobe tn tp dc 0 ac 1

* the tank starts from its settled operating point with the kick across it
.ic v(tp)={vdd+kick/2} v(tn)={vdd-kick/2}
* the bias loops' settled levels as guesses, since an operating point that falls back to
* source stepping drops the .ic and the tank starts without its kick
.nodeset v(xdiv2.s3)=0 v(xbias.ref_n)=0.72 v(xbias.ref_p)=0.55 v(xbias.ota_out)=0.72 v(xbias.vforce)={vdd/3}
.option method=trap
* adaptive gmin stepping straight away; a step count above 1 selects spice3's fixed stepping,
* which fails at the hot corners and leaves the point to the transient fallback
.option noopiter gminsteps=1 srcsteps=1
* a 1 Tohm shunt on every node and a legal divider state as a nodeset cut the operating
* point from about a minute of gmin and source stepping to seconds
.option rshunt=1e12
.control
op
* pair probes
let v_tail = v(xosc.tail)
print v_tail
ac lin 561 1.6g 3.2g
let vdiff = v(tp) - v(tn)
let yreal = real(1/vdiff)
let yimag = imag(1/vdiff)
wrdata osc_start_ac.txt yreal yimag
tran 2p 16n 0 8.3p
wrdata osc_start_wave.txt v(tp) v(tn)
.endc
.end
