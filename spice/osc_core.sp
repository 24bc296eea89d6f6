.subckt osc_core TP TN VCTRL VB_VAR0 VB_VAR1 VB_VAR2 BAND0 BAND1 BAND2 BAND3 NBIAS EN VDD VSS
* cross-coupled pair
xmpairp TP TN tail VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ gm/id about 9 at 2 ma
xmpairn TN TP tail VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ matched to mpairp

* tail mirror
xmdiode NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 ua reference diode
xmpass NBIAS EN gate_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror gate switch
xrtailf gate_ref gate_tail VSS sky130_fd_pr__res_high_po w=0.69 l=40 $ mirror noise filter
xctailf gate_tail VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.9 pf to ground
xmtail tail gate_tail VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ ratio 80, vdsat under 0.3 v
xmclamp gate_tail enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds tail off

* enable inverter
xminvp enable_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xminvn enable_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* varactor sections on staggered gate-bias taps
xcvarp0 TP varp0 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ 1196 ff coupling
xmvarp0 VCTRL varp0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ outer section heavier, flat kvco
xrvarp0 varp0 VB_VAR0 VSS sky130_fd_pr__res_high_po w=0.35 l=10.8 $ bias feed, light tank load
xcvarn0 TN varn0 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ 1196 ff coupling
xmvarn0 VCTRL varn0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ outer section heavier, flat kvco
xrvarn0 varn0 VB_VAR0 VSS sky130_fd_pr__res_high_po w=0.35 l=10.8 $ bias feed, light tank load
xcvarp1 TP varp1 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ 1196 ff coupling
xmvarp1 VCTRL varp1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=8 ad=0.87 as=1.0875 pd=8.32 ps=10.4 $ sets kvco near 55 mhz/v
xrvarp1 varp1 VB_VAR1 VSS sky130_fd_pr__res_high_po w=0.35 l=10.8 $ bias feed, light tank load
xcvarn1 TN varn1 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ 1196 ff coupling
xmvarn1 VCTRL varn1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=8 ad=0.87 as=1.0875 pd=8.32 ps=10.4 $ sets kvco near 55 mhz/v
xrvarn1 varn1 VB_VAR1 VSS sky130_fd_pr__res_high_po w=0.35 l=10.8 $ bias feed, light tank load
xcvarp2 TP varp2 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ 1196 ff coupling
xmvarp2 VCTRL varp2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=8 ad=7.25 as=9.0625 pd=52.32 ps=65.4 $ outer section heavier, flat kvco
xrvarp2 varp2 VB_VAR2 VSS sky130_fd_pr__res_high_po w=0.35 l=10.8 $ bias feed, light tank load
xcvarn2 TN varn2 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ 1196 ff coupling
xmvarn2 VCTRL varn2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=8 ad=7.25 as=9.0625 pd=52.32 ps=65.4 $ outer section heavier, flat kvco
xrvarn2 varn2 VB_VAR2 VSS sky130_fd_pr__res_high_po w=0.35 l=10.8 $ bias feed, light tank load

* binary bank, code k adds capacitance
xcbankp0 TP bankp0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.172 $ 1 unit
xcbankn0 TN bankn0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7.172 $ 1 unit
xmswitch0 bankp0 BAND0 bankn0 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ switch q near 30
xmdownp0 bankp0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xmupp0 bankp0 BAND0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up when off
xmdownn0 bankn0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xmupn0 bankn0 BAND0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up when off
xcbankp1 TP bankp1 sky130_fd_pr__cap_mim_m3_1 w=7 l=14.493 $ 2 units
xcbankn1 TN bankn1 sky130_fd_pr__cap_mim_m3_1 w=7 l=14.493 $ 2 units
xmswitch1 bankp1 BAND1 bankn1 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ switch q near 30
xmdownp1 bankp1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xmupp1 bankp1 BAND1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up when off
xmdownn1 bankn1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xmupn1 bankn1 BAND1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up when off
xcbankp2 TP bankp2 sky130_fd_pr__cap_mim_m3_1 w=7 l=29.137 $ 4 units
xcbankn2 TN bankn2 sky130_fd_pr__cap_mim_m3_1 w=7 l=29.137 $ 4 units
xmswitch2 bankp2 BAND2 bankn2 VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ switch q near 30
xmdownp2 bankp2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xmupp2 bankp2 BAND2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up when off
xmdownn2 bankn2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xmupn2 bankn2 BAND2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up when off
xcbankp3 TP bankp3 sky130_fd_pr__cap_mim_m3_1 w=7 l=58.423 $ 8 units
xcbankn3 TN bankn3 sky130_fd_pr__cap_mim_m3_1 w=7 l=58.423 $ 8 units
xmswitch3 bankp3 BAND3 bankn3 VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ switch q near 30
xmdownp3 bankp3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xmupp3 bankp3 BAND3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up when off
xmdownn3 bankn3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on-state dc
xmupn3 bankn3 BAND3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up when off

* fixed tank capacitance, two halves with plates swapped
xcfixa TP TN sky130_fd_pr__cap_mim_m3_1 w=19.756 l=19.756 $ sets the top band
xcfixb TN TP sky130_fd_pr__cap_mim_m3_1 w=19.756 l=19.756 $ sets the top band

* wire load
cwiretp TP VSS 15f $ wire load
cwiretn TN VSS 15f $ wire load
cwiretail tail VSS 5f $ wire load
cwiregate gate_tail VSS 3f $ wire load
cwirectrl VCTRL VSS 10f $ wire load
cwirevp0 varp0 VSS 2f $ wire load
cwirevn0 varn0 VSS 2f $ wire load
cwirevp1 varp1 VSS 2f $ wire load
cwirevn1 varn1 VSS 2f $ wire load
cwirevp2 varp2 VSS 2f $ wire load
cwirevn2 varn2 VSS 2f $ wire load
cwirebp0 bankp0 VSS 2f $ wire load
cwirebn0 bankn0 VSS 2f $ wire load
cwirebp1 bankp1 VSS 2f $ wire load
cwirebn1 bankn1 VSS 2f $ wire load
cwirebp2 bankp2 VSS 2f $ wire load
cwirebn2 bankn2 VSS 2f $ wire load
cwirebp3 bankp3 VSS 2f $ wire load
cwirebn3 bankn3 VSS 2f $ wire load
.ends osc_core
