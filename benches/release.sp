release: bias, hold, pump, filter and detector from their disabled state through the logic's trim, release and acquire

* the bench sets the logic's step times (t_en, t_lo, t_hi, t_release, t_acquire) and t_pump, which is the
* start of release, or of acquire in the old timing
vsupply vdd 0 {vdd}
vhold_supply vdd_hold 0 {vdd}

* select and hold from kit inverters, the hold letting go at acquire
vsel0 sel0_drive 0 pwl(0 {vdd} {t_lo} {vdd} {t_lo+100p} 0 {t_hi} 0 {t_hi+100p} {vdd})
vsel1 sel1_drive 0 pwl(0 {vdd} {t_hi} {vdd} {t_hi+100p} 0 {t_release} 0 {t_release+100p} {vdd})
vhold hold_drive 0 pwl(0 0 {t_acquire} 0 {t_acquire+100p} {vdd})
xsel0 sel0_drive 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_1
xsel1 sel1_drive 0 0 vdd vdd sel1 sky130_fd_sc_hd__inv_1
xhold hold_drive 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1

* enables through the logic's output impedance
ven ens 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren ens en 1k
vstart starts 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd} {t_en+1u} {vdd} {t_en+1u+100p} 0)
rstart starts start 1k
vpen pens 0 pwl(0 0 {t_pump} 0 {t_pump+100p} {vdd})
rpen pens pump_en 1k
vfen fens 0 pwl(0 0 {t_acquire} 0 {t_acquire+100p} {vdd})
rfen fens pfd_en 1k

* the pump's design code, BAND[3:2] = 2 and trim 4
vcode_hi code_hi 0 {vdd}
rband3 code_hi band3 1k
rtrim2 code_hi trim2 1k
rband2 0 band2 1k
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k

* reference and divider edges crossing half the supply together from 5 ns after acquire, the
* reference as in the loop decks, the divider edge with P0's rise into its route
vref refs 0 pulse(0 {vdd} {t_acquire+5n-25p} 50p 50p 4.95n 10n)
rref refs ref 50
vfb fbs 0 pulse(0 {vdd} {t_acquire+5n-125p} 250p 250p 4.75n 10n)
rfb fbs fb 50
croute fb 0 25f

* the blocks, with the oscillator's largest share of the vctrl node
xbias en start nbias iunit vbv0 vbv1 vbv2 vbtemp vdd 0 bias
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd ref fb pfd_en up dn upb dnb lockwin vdd 0 pfd
xpump up dn upb dnb band2 band3 trim0 trim1 trim2 iunit vctrl pump_en vdd 0 cp
xhold_block vctrl sel0 sel1 hold vdd_hold 0 hold
xfilter vctrl 0 lpf
xosc_share vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ 0.71 pf

* the pulses' charge nets a few femtocoulombs a cycle out of about 250, which the default tolerance
* gets wrong in sign; 3e-4 reads within 4 % of 1e-4
.option method=trap reltol=3e-4
.tran 5n {t_stop}
.control
run
wrdata release.txt v(vctrl) v(xfilter.zero) v(xpump.vctrl_slow) v(up) v(dn)
.endc
.end
