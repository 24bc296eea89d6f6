giatank settling run, oscillator and dividers fitted to their benches

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* logic codes through the logic's output impedance
vb2 b2s 0 {b2*vdd}
vb3 b3s 0 {b3*vdd}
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
vpen pens 0 {vdd}
rpen pens pump_en 1k
vfen fens 0 pulse(0 {vdd} {t_en} 100p 100p 1 2)
rfen fens pfd_en 1k
.include ref_source.inc
rref refs ref 50

* bias, detector, pump, filter and hold on transistors
xbias en start nbias iunit vbv0 vbv1 vbv2 vbtemp vdd vss bias
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd ref fb pfd_en up dn upb dnb lockwin vdd vss pfd
xcp up dn upb dnb band2 band3 trim0 trim1 trim2 iunit_cp pump_out pump_en vdd vss cp

* ammeters for the unit current and the pump's charge per cycle
viunit iunit iunit_cp 0
vpump pump_out ripple 0

* the tank's ripple on VCTRL, taken from the loop deck's pre-run and put on the pump's output
* alone, in step with the fitted phase (ripple_source.inc, written by the bench). The pump turns
* the ripple at the detector's edges into charge, which moves the locked error by a few ps.
.include ripple_source.inc
xlpf vctrl vss lpf
xhold vctrl sel0 sel1 hold vdd vss hold

* oscillator and dividers as the fit: dev integrates f(vctrl) - f_nom in oscillator cycles,
* and FB is one period of the divider deck's own P0 at the corner, repeated every 24 cycles and
* rising through vdd/2 where the phase passes a multiple of 24 (fb_source.inc, written by the
* bench). The detector's delay follows the whole shape of its input edge, not its rise time alone.
bphase 0 dev i={f0 - f_nom + k1*(v(vctrl) - v0) + k2*(v(vctrl) - v0)**2 + k3*(v(vctrl) - v0)**3}
cphase dev 0 1
rphase dev 0 1e15
cnode vctrl 0 {cnode}
.include fb_source.inc

* preset of the control voltage through 10 ohm, let go over 1 ns at t_release; held through the
* whole run it opens the loop, and the pump's charge per cycle is read at set phase errors
bpreset vctrl 0 i={(v(vctrl) - v_start) / 10 * (time < t_release ? 1 : (time > t_release + 1e-9 ? 0 : (t_release + 1e-9 - time) / 1e-9))}

.ic v(vctrl)={v_start} v(xlpf.zero)={v_zero} v(dev)=0
.option rshunt=1e12
.options method=trap reltol=1e-4
.tran 2p {t_stop} 0 200p
.save v(ref) v(fb) v(vctrl) v(dev) v(lockwin) v(xlpf.zero) i(vpump) i(viunit)

.control
run
rusage all
set wr_singlescale
wrdata loop_wave.txt v(ref) v(fb) v(vctrl) v(dev) v(lockwin) v(xlpf.zero) i(vpump) i(viunit)
.endc
.end
