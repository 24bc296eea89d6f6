.subckt bias EN NBIAS IUNIT VB_VAR0 VB_VAR1 VB_VAR2 VB_TEMP VDD VSS
* enable
xminvp enable_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xminvn enable_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* beta multiplier, about 10 ua a branch
xmref ref_n ref_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit nfet
xmdeg ref_p ref_n deg VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four units
xrdeg deg VSS VSS sky130_fd_pr__res_high_po w=0.69 l=14 $ sets the loop current
xmmirp ref_n ref_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet
xmdiop ref_p ref_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet

* start-up, injects until the loop conducts
xmkick ref_p sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak injector
xmsense sense ref_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outruns the pull-up once running
xmpull sense enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ very weak pull-up
xmquiet sense enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no kick while disabled

* shutdown
xmoffp ref_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the pfet gates
xmoffn ref_n enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the nfet gates

* oscillator tail reference
xmnbias NBIAS ref_p VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ five units, 50 ua

* temperature varactor bias, a loop of its own in weak inversion: n kT/q ln 8 across poly sets its
* current, and the same poly carries it into VB_TEMP, so the level is PTAT and does not follow the
* resistor's corner
xmtpa tdiode tdiode VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=3.625 pd=21.16 ps=26.45 $ unit, weak inversion
xmtpb tmirror tdiode tdeg VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ eight units
xrtdeg tdeg VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ sets the loop current
xmtpd tdiode tmirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet
xmtpm tmirror tmirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet
xmtemp VB_TEMP tmirror VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ five units, so the bypass settles in about 0.3 us
xrtemp VB_TEMP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=103.8 $ ratio to the loop resistor sets the slope
xcbypasst VB_TEMP VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3.2 pf
xmtkick tmirror tsense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak injector
xmtsense tsense tdiode VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ outruns the pull-up once running
xmtpull tsense enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ very weak pull-up
xmtquiet tsense enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no kick while disabled
xmtoffp tmirror EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the pfet gates
xmtoffn tdiode enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the nfet gates

* supply-proportional unit current, vdd/3 forced across poly
xmladsw ladder_top enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ladder switch
xrlad0 ladder_top lad1 VSS sky130_fd_pr__res_high_po w=0.35 l=58.5 $ ladder segment
xrlad1 lad1 vthird VSS sky130_fd_pr__res_high_po w=0.35 l=58.5 $ ladder segment
xrlad2 vthird VSS VSS sky130_fd_pr__res_high_po w=0.35 l=58.5 $ ladder segment
xmotail ota_tail ref_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two units
xmoinp ota_mir vforce ota_tail VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ pfet pair, input near 0.6 v
xmoinn ota_out vthird ota_tail VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ pfet pair, input near 0.6 v
xmomir ota_mir ota_mir VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xmomout ota_out ota_mir VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xccomp VDD ota_out sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ dominant pole, gate held to vdd
xmforce vforce ota_out VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38 $ 20 ua into the segments
xrunit vforce VSS VSS sky130_fd_pr__res_high_po w=2.85 l=259.5 $ filter resistor's width, so iunit times r1 tracks vdd
xmoffota ota_out EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror off
xmiunit IUNIT ota_out VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38 $ 1:1 to the pump

* varactor taps around mid-window plus a diode vgs
* the upper tap sits just under vdd because the gate bias cannot rise above the supply
xmtapsw tap_top enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap string switch
xrtapx tap_top VB_VAR2 VSS sky130_fd_pr__res_high_po w=0.35 l=4.3 $ upper tap near vdd
xrtaphi VB_VAR2 tap_gate VSS sky130_fd_pr__res_high_po w=0.35 l=38.5 $ upper tap near vdd
xmtapdiode tap_gate tap_gate vmid VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ vth at mid-window, tracks the varactor
xrtapmid tap_gate VB_VAR1 VSS sky130_fd_pr__res_high_po w=0.35 l=70 $ varactor step lies below vth under full swing
xrtaplo VB_VAR1 VB_VAR0 VSS sky130_fd_pr__res_high_po w=0.35 l=215 $ lower spacing at 2 ua
xmtapsink VB_VAR0 sink_ref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 ua sink
xmsinkref sink_ref sink_ref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 ua reference
xmsinksrc sink_ref ota_out VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 2 ua, a tenth of iunit
xmmidsw mid_top enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder switch
xrmidtop mid_top vmid VSS sky130_fd_pr__res_high_po w=0.35 l=25.3 $ mid ladder, upper
xrmidbot vmid VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.7 $ mid ladder, lower

* tap bypass, keeps the tank's common-mode ripple and the string's noise off the gates
xcbypass0 VB_VAR0 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3.2 pf
xcbypass1 VB_VAR1 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3.2 pf
xcbypass2 VB_VAR2 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3.2 pf

* wire load
cwire_ref_p ref_p VSS 5f $ wire load
cwire_ref_n ref_n VSS 5f $ wire load
cwire_ota_out ota_out VSS 3f $ wire load
cwire_vmid vmid VSS 3f $ wire load
cwire_tap_gate tap_gate VSS 3f $ wire load
cwire_vb_var0 VB_VAR0 VSS 5f $ wire load
cwire_vb_var1 VB_VAR1 VSS 5f $ wire load
cwire_vb_var2 VB_VAR2 VSS 5f $ wire load
cwire_vb_temp VB_TEMP VSS 5f $ wire load
cwire_tmirror tmirror VSS 3f $ wire load
cwire_tdiode tdiode VSS 3f $ wire load
cwire_nbias NBIAS VSS 10f $ wire load
cwire_iunit IUNIT VSS 10f $ wire load
.ends bias
