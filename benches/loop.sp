giatank closed loop on transistors
.include {ROOT}/spice/pll.sp

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* logic codes through the logic's output impedance
vb0 b0s 0 {b0*vdd}
vb1 b1s 0 {b1*vdd}
vb2 b2s 0 {b2*vdd}
vb3 b3s 0 {b3*vdd}
rb0 b0s band0 1k
rb1 b1s band1 1k
rb2 b2s band2 1k
rb3 b3s band3 1k
vt0 t0s 0 {t0*vdd}
vt1 t1s 0 {t1*vdd}
vt2 t2s 0 {t2*vdd}
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
vsel sels 0 0
rsel0 sels sel0 1k
rsel1 sels sel1 1k
rhold sels hold 1k
ven ens 0 {vdd}
ren ens en 1k
* the start step is over: the deck starts from the operating point with the bias settled
vstart starts 0 0
rstart starts start 1k

* the pump runs from the start with both switches off, so its replica loop has settled
* before the detector is enabled between two divider edges
vpen pens 0 {vdd}
rpen pens pump_en 1k
vfen fens 0 pulse(0 {vdd} {t_en} 100p 100p 1 2)
rfen fens pfd_en 1k

* reference through 50 ohm: its edges, 50 ps ramps, are written for each run
.include ref_source.inc
rref refs ref 50

xpll ref en start pfd_en pump_en band0 band1 band2 band3 trim0 trim1 trim2 sel0 sel1 hold
+ clkp clkn p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 lockwin vctrl tp tn vdd vss pll

* sampler input and counter clock loads
cclkp clkp 0 100f
cclkn clkn 0 100f
xload1 p1 vss vss vdd vdd nc1 sky130_fd_sc_hd__clkinv_1
xload2 p2 vss vss vdd vdd nc2 sky130_fd_sc_hd__clkinv_1
xload3 p3 vss vss vdd vdd nc3 sky130_fd_sc_hd__clkinv_1
xload4 p4 vss vss vdd vdd nc4 sky130_fd_sc_hd__clkinv_1
xload5 p5 vss vss vdd vdd nc5 sky130_fd_sc_hd__clkinv_1
xload6 p6 vss vss vdd vdd nc6 sky130_fd_sc_hd__clkinv_1
xload7 p7 vss vss vdd vdd nc7 sky130_fd_sc_hd__clkinv_1
xload8 p8 vss vss vdd vdd nc8 sky130_fd_sc_hd__clkinv_1
xload9 p9 vss vss vdd vdd nc9 sky130_fd_sc_hd__clkinv_1
xload10 p10 vss vss vdd vdd nc10 sky130_fd_sc_hd__clkinv_1
xload11 p11 vss vss vdd vdd nc11 sky130_fd_sc_hd__clkinv_1
xload0 p0 vss vss vdd vdd nc0 sky130_fd_sc_hd__clkinv_1

* each phase's route to the logic, 125 um at 0.2 fF/um
Croute0 p0 vss 25f
Croute1 p1 vss 25f
Croute2 p2 vss 25f
Croute3 p3 vss 25f
Croute4 p4 vss 25f
Croute5 p5 vss 25f
Croute6 p6 vss 25f
Croute7 p7 vss 25f
Croute8 p8 vss 25f
Croute9 p9 vss 25f
Croute10 p10 vss 25f
Croute11 p11 vss 25f

* preset of the control voltage: the bench holds VCTRL at v_start through 100 ohm and lets go
* over 1 ns at t_release, before the detector is enabled. The operating point then has the
* filter's inner node at the same voltage, whichever way ngspice reaches it.
bpreset vctrl 0 i={(v(vctrl) - v_start) / 100 * (time < t_release ? 1 : (time > t_release + 1e-9 ? 0 : (t_release + 1e-9 - time) / 1e-9))}

* divider state, and a kick that starts the tank the same way every run
.ic v(xpll.xdiv2.s3)=0
+ v(xpll.xdiv12.s3_0)={vdd} v(xpll.xdiv12.s3_1)={vdd} v(xpll.xdiv12.s3_2)={vdd}
+ v(xpll.xdiv12.s3_3)={vdd} v(xpll.xdiv12.s3_4)={vdd} v(xpll.xdiv12.s3_5)={vdd}
ikick tn tp pulse(0 2m 0.1n 50p 50p 0.3n 1)

* operating point by ngspice's adaptive gmin stepping, straight away. A step count above 1
* selects spice3's fixed stepping instead, which starts from 1e28 S, fails at nearly every
* corner and leaves the run to the transient fallback.
.option noopiter gminsteps=1 srcsteps=1
.option rshunt=1e12

* default reltol, as in the oscillator bench, so that both see the same trap error at 50 steps a cycle
.options method=trap
.tran 2p {t_stop} 0 {t_max}
.save v(ref) v(p0) v(tp) v(tn) v(vctrl) i(vdd) v(lockwin) v(xpll.xlpf.zero)
.save v(vdd) v(xpll.xdiv2.s3) v(xpll.xdiv12.s3_0) v(xpll.xdiv12.s3_1) v(xpll.xdiv12.s3_2)
+ v(xpll.xdiv12.s3_3) v(xpll.xdiv12.s3_4) v(xpll.xdiv12.s3_5)

.control
run
rusage all

* start state check
* the transient fallback of the operating point drops the .ic, which moves P0 by whole cycles
let ic_miss = abs(v(xpll.xdiv2.s3)[0])
let ic_miss = ic_miss + abs(v(xpll.xdiv12.s3_0)[0] - v(vdd)[0])
let ic_miss = ic_miss + abs(v(xpll.xdiv12.s3_1)[0] - v(vdd)[0])
let ic_miss = ic_miss + abs(v(xpll.xdiv12.s3_2)[0] - v(vdd)[0])
let ic_miss = ic_miss + abs(v(xpll.xdiv12.s3_3)[0] - v(vdd)[0])
let ic_miss = ic_miss + abs(v(xpll.xdiv12.s3_4)[0] - v(vdd)[0])
let ic_miss = ic_miss + abs(v(xpll.xdiv12.s3_5)[0] - v(vdd)[0])
if ic_miss > 0.01
  echo Error: the dividers did not start from their .ic
end

set wr_singlescale
wrdata loop_wave.txt v(ref) v(p0) v(tp) v(tn) v(vctrl) i(vdd) v(lockwin) v(xpll.xlpf.zero)
.endc
.end
