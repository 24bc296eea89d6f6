pump_pfd: detector and pump in time, reset pulse, charge against phase error, phase window
vsupply VDD 0 {vdd}
vpfd_supply VDD_PFD 0 {vdd}
vcp_supply VDD_CP 0 {vdd}
iunit VDD iunit 20u

* detector and pump at band 8 and trim 4, vctrl held at v_mid
vref ref_drive 0 pulse({vdd} 0 5n 50p 50p 5n 10n)
vfb fb_drive 0 pwl(0.000n {vdd} 5.000n {vdd} 5.050n 0 10.000n 0
+ 10.050n {vdd} 15.000n {vdd} 15.050n 0 20.000n 0
+ 20.050n {vdd} 25.000n {vdd} 25.050n 0 30.000n 0
+ 30.050n {vdd} 35.100n {vdd} 35.150n 0 40.100n 0
+ 40.150n {vdd} 44.900n {vdd} 44.950n 0 49.900n 0
+ 49.950n {vdd} 55.050n {vdd} 55.100n 0 60.050n 0
+ 60.100n {vdd} 64.950n {vdd} 65.000n 0 69.950n 0
+ 70.000n {vdd} 75.020n {vdd} 75.070n 0 80.020n 0
+ 80.070n {vdd} 84.980n {vdd} 85.030n 0 89.980n 0
+ 90.030n {vdd} 95.010n {vdd} 95.060n 0 100.010n 0
+ 100.060n {vdd} 104.990n {vdd} 105.040n 0 109.990n 0
+ 110.040n {vdd} 115.005n {vdd} 115.055n 0 120.005n 0
+ 120.055n {vdd} 124.995n {vdd} 125.045n 0 129.995n 0
+ 130.045n {vdd} 135.000n {vdd} 135.050n 0 140.000n 0
+ 140.050n {vdd} 148.000n {vdd} 148.050n 0 153.000n 0
+ 153.050n {vdd} 155.000n {vdd} 155.050n 0 160.000n 0
+ 160.050n {vdd} 162.000n {vdd} 162.050n 0 167.000n 0
+ 167.050n {vdd} 175.000n {vdd} 175.050n 0 180.000n 0
+ 180.050n {vdd} 185.200n {vdd} 185.250n 0 190.200n 0
+ 190.250n {vdd} 194.800n {vdd} 194.850n 0 199.800n 0
+ 199.850n {vdd} 205.000n {vdd} 205.050n 0 210.000n 0
+ 210.050n {vdd})
xrefdrv ref_drive 0 0 VDD VDD REF sky130_fd_sc_hd__inv_1
xfbdrv fb_drive 0 0 VDD VDD FB sky130_fd_sc_hd__inv_1
xpfd REF FB VDD UP DN UPB DNB LOCKWIN VDD_PFD 0 pfd
xcp UP DN UPB DNB 0 VDD 0 0 VDD iunit vctrl_tr VDD VDD_CP 0 cp
xlogic LOCKWIN 0 0 VDD VDD lockwin_load sky130_fd_sc_hd__inv_1
rhold vctrl_tr vhold 10
vhold vhold 0 {0.4722*vdd}

.option method=trap reltol=1e-4
.control
tran 1p 215n 0 20p
wrdata pump_pfd.txt v(REF) v(FB) v(UP) v(DN) v(UPB) v(DNB) v(LOCKWIN) i(vhold) i(vpfd_supply) i(vcp_supply) v(xpfd.refdly5) v(xpfd.fbdly5) v(xpfd.error)
.endc
.end
