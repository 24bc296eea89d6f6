held oscillator of the loop deck, without its counter, detector and pump
* band, tmax and the preset come from the stage. The counter, detector and pump do not reach
* the held tank, so this deck gives the loop deck's held frequency and creep at a fifth of its cost.
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)} bit3={floor(band/8)}

Vcore vdd_core 0 {vdd}
Vload vdd_load 0 {vdd}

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

* control preset as in the loop deck, then left on the filter and the released hold
Vsel sels 0 0
Rsel0 sels sel0 1k
Rsel1 sels sel1 1k
Rhold sels hold 1k
Xhold vctrl sel0 sel1 hold vdd_core 0 hold
Xlpf vctrl 0 lpf
bpreset vctrl 0 i={(v(vctrl) - v_start) / 100 * (time < t_release ? 1 : (time > t_release + 1e-9 ? 0 : (t_release + 1e-9 - time) / 1e-9))}

Xbias en start nbias iunit vb_var0 vb_var1 vb_var2 vb_temp vdd_core 0 bias
Xosc tp tn vctrl vb_var0 vb_var1 vb_var2 vb_temp band0 band1 band2 band3 nbias en vdd_core 0 osc_core
Xcoil tp tn vdd_core coil
Xpumpdiode iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xbufout tp tn clkp clkn vdd_load 0 buf_out
Csampp clkp 0 100f
Csampn clkn 0 100f
Xbufdiv tp tn ck vdd_load 0 buf_div
Xdiv2 ck div2 div2b vdd_load 0 div2
Xdiv12inp div12in div2 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdiv12inn div12in div2 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Cdiv12in div12in 0 5f

.ic v(xdiv2.s3)=0 v(vctrl)={v_start} v(xlpf.zero)={v_start}
Ikick tn tp pulse(0 2m 0.1n 50p 50p 0.3n 1)

.option noopiter gminsteps=1 srcsteps=1
.option rshunt=1e12
.options method=trap
.tran 2p {t_stop} 0 {tmax}
.control
run
wrdata osc_creep_wave.txt v(tp) v(tn) v(vctrl)
.endc
.end
