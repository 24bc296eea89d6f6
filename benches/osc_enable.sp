oscillator core enabled with the bias settled, one band a run
* band, tstop, tmax, ten and the checks' times come from the stage's parameters, the control levels from its LEVELS list
.param vpoint=0.85
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam tcheck={tcheck}
.csparam tgap={tgap}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)} bit3={floor(band/8)}

Vcore vdd_core 0 {vdd}
Vload vdd_load 0 {vdd}

* the bias runs from the operating point on, and the core's own EN rises at ten, so the tail's gate
* starts from its clamp and charges through its filter
Vben ensrc 0 {vdd}
Ren ensrc en 1k
Vcoreen coreensrc 0 pwl(0 0 {ten} 0 {ten+0.1n} {vdd})
Rcoreen coreensrc en_core 1k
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

Vctrl ctrlsrc 0 {vpoint}
Rctrl ctrlsrc vctrl 1k
Xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

Xbias en start nbias iunit vb_var0 vb_var1 vb_var2 vb_temp vdd_core 0 bias
Xosc tp tn vctrl vb_var0 vb_var1 vb_var2 vb_temp band0 band1 band2 band3 nbias en_core vdd_core 0 osc_core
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

* about 50 uv of differential kick every 2 ns, the tank's own thermal level, in place of the noise
* that starts the part; a symmetric schematic core would otherwise never start
Ikick tn tp pulse(0 1.5u 0.2n 20p 20p 0.1n 2n)
.option method=trap
.option noopiter gminsteps=1 srcsteps=1
.option rshunt=1e12
.nodeset v(xdiv2.s3)=0
.control
set appendwrite
* each run stops at the first check whose last 10 ns swing exceeds the 10 ns before by no more than
* 2 %, a rule the stage checks again on the written waves
foreach level LEVELS
  alterparam vpoint = $level
  reset
  delete all
  let next = tcheck
  stop when time > $&next
  tran 5p $&tstop 0 $&tmax
  while next < tstop
    let early = 0
    let late = 0
    let first = next - 20e-9
    let middle = next - 10e-9
    let swing = v(tp) - v(tn)
    meas tran early max swing from=$&first to=$&middle
    meas tran late max swing from=$&middle to=$&next
    if (late > 0.2) and (late <= 1.02 * early)
      break
    end
    let next = next + tgap
    delete all
    if next < tstop
      stop when time > $&next
    end
    resume
  end
  delete all
  wrdata osc_enable_wave.txt v(tp) v(tn)
  * stress probes
end
.endc
.end
