hold taps at dc and the filter's admittance
vsupply VDD 0 {vdd}

* select and hold from kit inverters, set for each tap by the control block below
vsel0 sel0_drive 0 {vdd}
vsel1 sel1_drive 0 {vdd}
vhold hold_drive 0 0
xsel0 sel0_drive 0 0 VDD VDD SEL0 sky130_fd_sc_hd__inv_1
xsel1 sel1_drive 0 0 VDD VDD SEL1 sky130_fd_sc_hd__inv_1
xhold hold_drive 0 0 VDD VDD HOLD sky130_fd_sc_hd__inv_1

* hold into the idle pump, whose leakage is its only load at dc
xdut VCTRL SEL0 SEL1 HOLD VDD 0 hold
xpump 0 0 VDD VDD 0 0 0 0 0 iunit VCTRL 0 VDD 0 cp
iunit VDD iunit 20u

* filter alone for its admittance
vprobe probe 0 dc 0 ac 1
xprobe probe 0 lpf

.control
let level = @vsupply[dc]
op
let tap = v(VCTRL)
echo "hold_mid_v = $&tap"
alter vsel0 dc = 0
op
let tap = v(VCTRL)
echo "hold_lo_v = $&tap"
alter vsel0 dc = level
alter vsel1 dc = 0
op
let tap = v(VCTRL)
echo "hold_hi_v = $&tap"
ac dec 1 1k 1g
let conductance = -real(i(vprobe))
let susceptance = -imag(i(vprobe))
wrdata lpf_ac.txt conductance susceptance
.endc
.end
