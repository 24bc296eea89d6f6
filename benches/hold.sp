hold: tap voltages, settling into the filter, off-state leakage, filter admittance
vsupply VDD 0 {vdd}

* select and hold from kit inverters, 100 ps edges
* mid, lo, hi and mid
vsel0 sel0_drive 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0 4u 0 4.0001u {vdd})
vsel1 sel1_drive 0 pwl(0 {vdd} 4u {vdd} 4.0001u 0 6u 0 6.0001u {vdd})
vhold hold_drive 0 0
xsel0 sel0_drive 0 0 VDD VDD SEL0 sky130_fd_sc_hd__inv_1
xsel1 sel1_drive 0 0 VDD VDD SEL1 sky130_fd_sc_hd__inv_1
xhold hold_drive 0 0 VDD VDD HOLD sky130_fd_sc_hd__inv_1

* hold into the filter, the idle pump and the oscillator share of vctrl
xdut VCTRL SEL0 SEL1 HOLD VDD_HOLD 0 hold
vhold_supply VDD_HOLD 0 {vdd}
xfilter VCTRL 0 lpf
xpump 0 0 VDD VDD 0 0 0 0 0 iunit VCTRL 0 VDD 0 cp
iunit VDD iunit 20u
xosc_share VCTRL 0 sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ 0.71 pf, the oscillator's largest share

* two released holds, pins held at the ends of the window
xoff pin_lo 0 0 0 VDD 0 hold
vpin_lo pin_lo 0 0.35
xoff_hi pin_hi 0 0 0 VDD 0 hold
vpin_hi pin_hi 0 1.35

* filter alone for its admittance
vprobe probe 0 dc 0 ac 1
xprobe probe 0 lpf

* enabled idle pump and released hold for their share of the vctrl node
vload load 0 dc {0.4722*vdd} ac 1
iunit_load VDD iunit_load 20u
xload_pump 0 0 VDD VDD 0 VDD 0 0 VDD iunit_load load VDD VDD 0 cp
xload_hold load 0 0 0 VDD 0 hold

.option method=trap
.tran 5n 8.05u
.meas tran leak_lo find i(vpin_lo) at=7.9u
.meas tran leak_hi find i(vpin_hi) at=7.9u
.meas tran hold_supply_a avg i(vhold_supply) from=7u to=8u
.meas tran hold_mid_v find v(VCTRL) at=1.99u
.meas tran hold_lo_v find v(VCTRL) at=3.99u
.meas tran hold_hi_v find v(VCTRL) at=5.99u
.control
run
wrdata hold.txt v(VCTRL)
ac dec 1 1k 1g
let conductance = -real(i(vprobe))
let susceptance = -imag(i(vprobe))
wrdata lpf_ac.txt conductance susceptance
let load_susceptance = -imag(i(vload))
wrdata load_ac.txt load_susceptance
.endc
.end
