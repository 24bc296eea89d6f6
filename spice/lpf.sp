.subckt lpf VCTRL VSS
* series branch
xr1 VCTRL zero VSS sky130_fd_pr__res_high_po w=2.85 l=69.95 $ r1 about 8.06 kohm, 1.3 times the dc design, because the pump gives less charge per unit error in the loop than its dc current; the bias resistor's width so icp*r1 tracks vdd
xc1_0 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15 $ c1, twenty units of 3.75 pf
xc1_1 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_2 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_3 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_4 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_5 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_6 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_7 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_8 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_9 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_10 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_11 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_12 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_13 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_14 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_15 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_16 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_17 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_18 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15
xc1_19 zero VSS sky130_fd_pr__cap_mim_m3_1 w=43.15 l=43.15

* shunt
xc2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pf, with the oscillator's 0.8 pf at most the node is three times its share and c1 thirty times the node
.ends lpf
