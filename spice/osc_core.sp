.subckt osc_core TP TN VCTRL VB_VAR0 VB_VAR1 VB_VAR2 VB_TEMP BAND0 BAND1 BAND2 BAND3 NBIAS EN VDD VSS
* cross-coupled pair
xmpairp TP TN tail VSS sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=40 ad=29.0 as=30.45 pd=211.6 ps=222.2 $ gm/id near 9 hot at 3 ma a side, l=0.25 cuts gds fivefold
xmpairn TN TP tail VSS sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=40 ad=29.0 as=30.45 pd=211.6 ps=222.2 $ matched to mpairp

* tail mirror
xmdiode NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 ua reference diode
xmpass NBIAS EN gate_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror gate switch
xrtailf gate_ref gate_tail VSS sky130_fd_pr__res_high_po w=0.69 l=40 $ mirror noise filter
xctailf gate_tail VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.9 pf to ground
xmtail tail gate_tail VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ ratio 40, the part always on
xmtailvar tail_var gate_tail VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29.0 as=31.9 pd=205.8 ps=226.4 $ ratio 100, the part the amplitude loop trims
xmsteer tail gate_sw tail_var VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ series switch, small gate for a fast loop
xmclamp gate_tail enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds tail off

* amplitude loop, the tank's peak less an offset compared with a replica at rest
* it trims only the upper part of the tail, so each start begins at full current, and the cold
* corners, whose coil loses least, settle near 0.5 v a side instead of driving the varactor gates
* past the oxide limit
xmdetp VDD TP peak_hold VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ peak detector
xmdetn VDD TN peak_hold VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ peak detector
xcpeak peak_hold VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 ff hold
xroffset peak_hold peak VSS sky130_fd_pr__res_high_po w=0.35 l=12 $ offset sets the regulated amplitude
xmpeaksink peak NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.45 l=2.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ about 10 ua, long for low flicker
xmrep VDD VDD rest VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the detector at rest
xmrestsink rest NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.45 l=2.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ about 10 ua, long for low flicker
xmcmpa gate_sw peak cmp_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ comparator pair
xmcmpb VDD rest cmp_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ comparator pair
xmcmptail cmp_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 nf=2 ad=0.928 as=1.856 pd=7.04 ps=14.08 $ about 160 ua
xrload VDD gate_sw VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ swings the switch gate by about 1.5 v

* enable inverter
xminvp enable_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xminvn enable_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* varactor sections on staggered gate-bias taps
xcvarp0 TP varp0 sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6 $ 2.4 pf coupling, most of the step reaches the tank
xmvarp0 VCTRL varp0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=42.48 l=0.5 nf=8 ad=6.1596 as=7.6995 pd=44.8 ps=56 $ outer section heavier, flat kvco
xrvarp0 varp0 VB_VAR0 VSS sky130_fd_pr__res_high_po w=0.35 l=10.8 $ bias feed, light tank load
xcvarn0 TN varn0 sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6 $ 2.4 pf coupling, most of the step reaches the tank
xmvarn0 VCTRL varn0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=42.48 l=0.5 nf=8 ad=6.1596 as=7.6995 pd=44.8 ps=56 $ outer section heavier, flat kvco
xrvarn0 varn0 VB_VAR0 VSS sky130_fd_pr__res_high_po w=0.35 l=10.8 $ bias feed, light tank load
xcvarp1 TP varp1 sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6 $ 2.4 pf coupling, most of the step reaches the tank
xmvarp1 VCTRL varp1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=7.08 l=0.5 nf=8 ad=1.0266 as=1.28325 pd=9.4 ps=11.75 $ light middle section fills the dip between the outer two
xrvarp1 varp1 VB_VAR1 VSS sky130_fd_pr__res_high_po w=0.35 l=10.8 $ bias feed, light tank load
xcvarn1 TN varn1 sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6 $ 2.4 pf coupling, most of the step reaches the tank
xmvarn1 VCTRL varn1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=7.08 l=0.5 nf=8 ad=1.0266 as=1.28325 pd=9.4 ps=11.75 $ light middle section fills the dip between the outer two
xrvarn1 varn1 VB_VAR1 VSS sky130_fd_pr__res_high_po w=0.35 l=10.8 $ bias feed, light tank load
xcvarp2 TP varp2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ 900 ff coupling, less swing on the gate
xmvarp2 VCTRL varp2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=59 l=0.5 nf=8 ad=8.555 as=10.69375 pd=61.32 ps=76.65 $ outer section heavier, flat kvco
xrvarp2 varp2 VB_VAR2 VSS sky130_fd_pr__res_high_po w=0.35 l=10.8 $ bias feed, light tank load
xcvarn2 TN varn2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ 900 ff coupling, less swing on the gate
xmvarn2 VCTRL varn2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=59 l=0.5 nf=8 ad=8.555 as=10.69375 pd=61.32 ps=76.65 $ outer section heavier, flat kvco
xrvarn2 varn2 VB_VAR2 VSS sky130_fd_pr__res_high_po w=0.35 l=10.8 $ bias feed, light tank load

* temperature varactor: its channel rides on VB_TEMP, which rises with temperature, so it
* gives up capacitance as the rest of the tank gains it
xcvarpt TP varpt sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3 $ 1.6 pf coupling
xmvarpt VB_TEMP varpt VB_TEMP VSS sky130_fd_pr__nfet_01v8 w=86 l=0.5 nf=10 ad=12.47 as=14.96 pd=88.9 ps=106.7 $ cancels the tank's drift
xrvarpt varpt VB_VAR2 VSS sky130_fd_pr__res_high_po w=0.35 l=10.8 $ bias feed, light tank load
xcvarnt TN varnt sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3 $ 1.6 pf coupling
xmvarnt VB_TEMP varnt VB_TEMP VSS sky130_fd_pr__nfet_01v8 w=86 l=0.5 nf=10 ad=12.47 as=14.96 pd=88.9 ps=106.7 $ cancels the tank's drift
xrvarnt varnt VB_VAR2 VSS sky130_fd_pr__res_high_po w=0.35 l=10.8 $ bias feed, light tank load

* off-state bank bias near half the supply, so a swinging off node keeps its switch and its
* junctions within the oxide limit and reverse biased
xroffp bank_off_p bank_off VSS sky130_fd_pr__res_high_po w=0.69 l=19.4 $ 9 kohm, half the supply
xroffn bank_off VSS VSS sky130_fd_pr__res_high_po w=0.69 l=19.4 $ 9 kohm, half the supply
xmoffsw bank_off_p enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 ua divider off when disabled
xcoff bank_off VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pf, holds the bias against the nodes' ripple

* binary bank, code k adds capacitance, bit k is 2^k units of one capacitor and one switch
xcbankp0 TP bankp0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankn0 TN bankn0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xmswitch0 bankp0 BAND0 bankn0 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=6.1625 as=4.93 pd=45.4 ps=36.32 $ unit switch, q near 60
xmbinvp0 band_n0 BAND0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmbinvn0 band_n0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmdownp0 bankp0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xrpullp0 bankp0 pullp0 VSS sky130_fd_pr__res_high_po w=0.35 l=55 $ 50 kohm ahead of the switch, so the switch sees little swing and does not rectify
xmupp0 pullp0 band_n0 bank_off VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull to the off bias
xmdownn0 bankn0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xrpulln0 bankn0 pulln0 VSS sky130_fd_pr__res_high_po w=0.35 l=55 $ 50 kohm ahead of the switch, so the switch sees little swing and does not rectify
xmupn0 pulln0 band_n0 bank_off VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull to the off bias
xmtcp0 tcompp0 TP tcompp0 VSS sky130_fd_pr__nfet_01v8 w=3.58 l=0.5 nf=1 ad=1.0382 as=1.0382 pd=7.74 ps=7.74 $ bank share of the drift, on with its bit
xctcp0 tcompp0 bankp0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=5.17 $ four times the varactor
xrtcp0 tcompp0 tfeed VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ bias feed, light load when off
xmtcn0 tcompn0 TN tcompn0 VSS sky130_fd_pr__nfet_01v8 w=3.58 l=0.5 nf=1 ad=1.0382 as=1.0382 pd=7.74 ps=7.74 $ bank share of the drift, on with its bit
xctcn0 tcompn0 bankn0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=5.17 $ four times the varactor
xrtcn0 tcompn0 tfeed VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ bias feed, light load when off
xcbankp1_0 TP bankp1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankp1_1 TP bankp1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankn1_0 TN bankn1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankn1_1 TN bankn1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xmswitch1_0 bankp1 BAND1 bankn1 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=6.1625 as=4.93 pd=45.4 ps=36.32 $ unit switch, q near 60
xmswitch1_1 bankp1 BAND1 bankn1 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=6.1625 as=4.93 pd=45.4 ps=36.32 $ unit switch, q near 60
xmbinvp1 band_n1 BAND1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmbinvn1 band_n1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmdownp1 bankp1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xrpullp1 bankp1 pullp1 VSS sky130_fd_pr__res_high_po w=0.35 l=55 $ 50 kohm ahead of the switch, so the switch sees little swing and does not rectify
xmupp1 pullp1 band_n1 bank_off VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull to the off bias
xmdownn1 bankn1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xrpulln1 bankn1 pulln1 VSS sky130_fd_pr__res_high_po w=0.35 l=55 $ 50 kohm ahead of the switch, so the switch sees little swing and does not rectify
xmupn1 pulln1 band_n1 bank_off VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull to the off bias
xmtcp1 tcompp1 TP tcompp1 VSS sky130_fd_pr__nfet_01v8 w=7.16 l=0.5 nf=1 ad=2.0764 as=2.0764 pd=14.9 ps=14.9 $ bank share of the drift, on with its bit
xctcp1 tcompp1 bankp1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=10.34 $ four times the varactor
xrtcp1 tcompp1 tfeed VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ bias feed, light load when off
xmtcn1 tcompn1 TN tcompn1 VSS sky130_fd_pr__nfet_01v8 w=7.16 l=0.5 nf=1 ad=2.0764 as=2.0764 pd=14.9 ps=14.9 $ bank share of the drift, on with its bit
xctcn1 tcompn1 bankn1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=10.34 $ four times the varactor
xrtcn1 tcompn1 tfeed VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ bias feed, light load when off
xcbankp2_0 TP bankp2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankp2_1 TP bankp2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankp2_2 TP bankp2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankp2_3 TP bankp2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankn2_0 TN bankn2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankn2_1 TN bankn2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankn2_2 TN bankn2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankn2_3 TN bankn2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xmswitch2_0 bankp2 BAND2 bankn2 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=6.1625 as=4.93 pd=45.4 ps=36.32 $ unit switch, q near 60
xmswitch2_1 bankp2 BAND2 bankn2 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=6.1625 as=4.93 pd=45.4 ps=36.32 $ unit switch, q near 60
xmswitch2_2 bankp2 BAND2 bankn2 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=6.1625 as=4.93 pd=45.4 ps=36.32 $ unit switch, q near 60
xmswitch2_3 bankp2 BAND2 bankn2 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=6.1625 as=4.93 pd=45.4 ps=36.32 $ unit switch, q near 60
xmbinvp2 band_n2 BAND2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmbinvn2 band_n2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmdownp2 bankp2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xrpullp2 bankp2 pullp2 VSS sky130_fd_pr__res_high_po w=0.35 l=55 $ 50 kohm ahead of the switch, so the switch sees little swing and does not rectify
xmupp2 pullp2 band_n2 bank_off VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull to the off bias
xmdownn2 bankn2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xrpulln2 bankn2 pulln2 VSS sky130_fd_pr__res_high_po w=0.35 l=55 $ 50 kohm ahead of the switch, so the switch sees little swing and does not rectify
xmupn2 pulln2 band_n2 bank_off VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull to the off bias
xmtcp2 tcompp2 TP tcompp2 VSS sky130_fd_pr__nfet_01v8 w=14.32 l=0.5 nf=2 ad=2.0764 as=4.1528 pd=14.9 ps=29.8 $ bank share of the drift, on with its bit
xctcp2 tcompp2 bankp2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=20.68 $ four times the varactor
xrtcp2 tcompp2 tfeed VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ bias feed, light load when off
xmtcn2 tcompn2 TN tcompn2 VSS sky130_fd_pr__nfet_01v8 w=14.32 l=0.5 nf=2 ad=2.0764 as=4.1528 pd=14.9 ps=29.8 $ bank share of the drift, on with its bit
xctcn2 tcompn2 bankn2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=20.68 $ four times the varactor
xrtcn2 tcompn2 tfeed VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ bias feed, light load when off
xcbankp3_0 TP bankp3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankp3_1 TP bankp3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankp3_2 TP bankp3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankp3_3 TP bankp3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankp3_4 TP bankp3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankp3_5 TP bankp3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankp3_6 TP bankp3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankp3_7 TP bankp3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankn3_0 TN bankn3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankn3_1 TN bankn3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankn3_2 TN bankn3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankn3_3 TN bankn3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankn3_4 TN bankn3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankn3_5 TN bankn3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankn3_6 TN bankn3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xcbankn3_7 TN bankn3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.17 $ one unit
xmswitch3_0 bankp3 BAND3 bankn3 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=6.1625 as=4.93 pd=45.4 ps=36.32 $ unit switch, q near 60
xmswitch3_1 bankp3 BAND3 bankn3 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=6.1625 as=4.93 pd=45.4 ps=36.32 $ unit switch, q near 60
xmswitch3_2 bankp3 BAND3 bankn3 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=6.1625 as=4.93 pd=45.4 ps=36.32 $ unit switch, q near 60
xmswitch3_3 bankp3 BAND3 bankn3 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=6.1625 as=4.93 pd=45.4 ps=36.32 $ unit switch, q near 60
xmswitch3_4 bankp3 BAND3 bankn3 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=6.1625 as=4.93 pd=45.4 ps=36.32 $ unit switch, q near 60
xmswitch3_5 bankp3 BAND3 bankn3 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=6.1625 as=4.93 pd=45.4 ps=36.32 $ unit switch, q near 60
xmswitch3_6 bankp3 BAND3 bankn3 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=6.1625 as=4.93 pd=45.4 ps=36.32 $ unit switch, q near 60
xmswitch3_7 bankp3 BAND3 bankn3 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=6.1625 as=4.93 pd=45.4 ps=36.32 $ unit switch, q near 60
xmbinvp3 band_n3 BAND3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmbinvn3 band_n3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmdownp3 bankp3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xrpullp3 bankp3 pullp3 VSS sky130_fd_pr__res_high_po w=0.35 l=55 $ 50 kohm ahead of the switch, so the switch sees little swing and does not rectify
xmupp3 pullp3 band_n3 bank_off VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull to the off bias
xmdownn3 bankn3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xrpulln3 bankn3 pulln3 VSS sky130_fd_pr__res_high_po w=0.35 l=55 $ 50 kohm ahead of the switch, so the switch sees little swing and does not rectify
xmupn3 pulln3 band_n3 bank_off VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull to the off bias
xmtcp3 tcompp3 TP tcompp3 VSS sky130_fd_pr__nfet_01v8 w=28.64 l=0.5 nf=4 ad=4.1528 as=6.2292 pd=29.8 ps=44.7 $ bank share of the drift, on with its bit
xctcp3 tcompp3 bankp3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=41.36 $ four times the varactor
xrtcp3 tcompp3 tfeed VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ bias feed, light load when off
xmtcn3 tcompn3 TN tcompn3 VSS sky130_fd_pr__nfet_01v8 w=28.64 l=0.5 nf=4 ad=4.1528 as=6.2292 pd=29.8 ps=44.7 $ bank share of the drift, on with its bit
xctcn3 tcompn3 bankn3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=41.36 $ four times the varactor
xrtcn3 tcompn3 tfeed VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ bias feed, light load when off

* the tcomp feeds hang from a follower of VB_TEMP rather than from VB_TEMP itself. A bit that
* switches moves its bank node by the off bias, and its tcomp capacitors would pass about 60 fc a
* unit and side through the feeds into VB_TEMP's filter, which holds it for microseconds; the
* follower takes that charge and restores tfeed within tens of ns. Its tail is poly rather than a
* mirror, because NBIAS does not reach this corner of the core and the cold corners leave the tail
* node near 0.1 v
xmtbinp tbmir VB_TEMP tbtail VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.525 pd=42.32 ps=47.61 $ wide pair near weak inversion, low vgs for the cold corners
xmtbinn tfeed tfeed tbtail VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.525 pd=42.32 ps=47.61 $ matched to mtbinp, unity feedback
xmtbdio tbmir tbmir VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide load, keeps tbmir near 0.7 v so the pair stays saturated hot
xmtbout tfeed tbmir VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to mtbdio
xrtbtail tbtail VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm, 5 ua cold to 22 ua hot
xctfeed tfeed VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pf, takes a step's first charge

* fixed tank capacitance, two halves with plates swapped
xcfixa TP TN sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ sets the top band
xcfixb TN TP sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ sets the top band
.ends osc_core
