.subckt lpf VCTRL VSS
* series branch
xr1 VCTRL zero VSS sky130_fd_pr__res_high_po w=2.85 l=95.4 $ r1 about 11 kohm, wide for matching to the bias resistor
xc1a zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15 $ c1 part, 3.75 pf
xc1b zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15 $ c1 part, 3.75 pf
xc1c zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15 $ c1 part, 3.75 pf
xc1d zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15 $ c1 part, 3.75 pf
xc1e zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15 $ c1 part, 3.75 pf
xc1f zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15 $ c1 part, 3.75 pf
xc1g zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15 $ c1 part, 3.75 pf
xc1h zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15 $ c1 part, 3.75 pf

* shunt
xc2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ c2 1.0 pf, oscillator adds about 0.4 pf
.ends lpf
