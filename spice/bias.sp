.subckt bias EN START NBIAS IUNIT VB_VAR0 VB_VAR1 VB_VAR2 VB_TEMP VDD VSS
* enable
xminvp enable_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xminvn enable_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* start step: boost is high while EN and START are both high. The replicas below run only
* then, scaled copies of the tap string and of the temperature loop whose levels are the block's
* own, so they bring the taps and VB_TEMP to their levels within the step and the block's own
* string and loop, unchanged, hold them after it (about 2 ma more during the step, none after).
* Their power switches take a copy of boost that falls a few ns late, so that the links
* open before the replicas let go of their nodes. A scaled copy is one instance with m=N: the
* kit's corner shift of vth follows each instance's width, so a wider device would not match
xmbnandp1 boost_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
xmbnandp2 boost_n START VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
xmbnandn1 boost_n EN bnand VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
xmbnandn2 bnand START VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
xmbinvp boost boost_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ link and filter-short gates
xmbinvn boost boost_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ link and filter-short gates
xmbslowp bslow boost VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise, a few ns: the replicas let go late
xmbslown bslow boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall: the replicas start at once
xmbdinvp boost_d bslow VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica power, true
xmbdinvn boost_d bslow VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica power, true
xmbdninvp boost_dn boost_d VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica power, inverted; drives the replicas' gates
xmbdninvn boost_dn boost_d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica power, inverted; drives the replicas' gates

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
xmnbias NBIAS ref_p VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ six units, 60 ua, for the start margin with the tank paths in the coil

* temperature varactor bias, a loop of its own in weak inversion: n kT/q ln 8 across poly sets its
* current, and the same poly carries it to VB_TEMP, so the level is PTAT and does not follow the
* resistor's corner
xmtpa tdiode tdiode VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=3.625 pd=21.16 ps=26.45 $ unit, weak inversion
xmtpb tmirror tdiode tdeg VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ eight units
xrtdeg tdeg VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ sets the loop current
xmtpd tdiode tmirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet
xmtpm tmirror tmirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet
xmtkick tmirror tsense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak injector
xmtsense tsense tdiode VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ outruns the pull-up once running
xmtpull tsense enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ very weak pull-up
xmtquiet tsense enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no kick while disabled
xmtoffp tmirror EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the pfet gates
xmtoffn tdiode enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the nfet gates

* raw level: five units of the loop's mirror into the poly whose ratio to the loop resistor sets
* the slope, as before; the filter below carries it to VB_TEMP
xmtemp traw tmirror VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ five units
xrtemp traw VSS VSS sky130_fd_pr__res_high_po w=0.35 l=103.8 $ ratio to the loop resistor sets the slope

* VB_TEMP filter: a series poly resistor into a MIM capacitor, a corner of about 20 kHz at tt
* and 27 kHz at the cold corners with the core's load on VB_TEMP. It carries no DC but the core's
* junction leakage, about 3 nA at 125 C, which holds the resistor to about 260 kOhm (0.7 mV).
* The tank pumps charge into VB_TEMP through the temperature varactors' channels as it starts, and
* with the whole capacitor on VB_TEMP a 10 ns tuning point read every band about 0.45 MHz low, so
* VB_TEMP keeps the old 3.2 pf and the rest sits behind 10 kOhm (240 ns). During the start step a
* transmission gate joins the raw node to that capacitor, and VB_TEMP follows through the 10 kOhm
xrfilt traw VB_TEMP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35 $ filter resistor
xcbypasst VB_TEMP VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3.2 pf, the filter's share that the tank sees
xrfcap VB_TEMP tcap VSS sky130_fd_pr__res_high_po w=0.35 l=9 $ about 10 kohm, hides the rest from the tank
xcfilt tcap VSS sky130_fd_pr__cap_mim_m3_1 w=109 l=109 $ the rest of the filter capacitor, about 24 pf
xmfshn traw boost tcap VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ filter short, onto the capacitor
xmfshp traw boost_n tcap VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ filter short, onto the capacitor

* start-step replica of the temperature loop and its raw level: 80 copies of every device
* above, run by the late copy of boost and linked to the raw node while boost is high. Each copy
* carries the loop's own current densities, so its raw level is the raw level itself and the link
* carries no current once settled; at 81 times the current the raw node charges the filter
* capacitor within the start step. Off, the replica draws nothing and its link, whose pfet gate sits
* above the raw node, barely leaks
xmtpa_b tdiode_b tdiode_b VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=3.625 pd=21.16 ps=26.45 m=80 $ unit, weak inversion
xmtpb_b tmirror_b tdiode_b tdeg_b VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 m=80 $ eight units
xrtdeg_b tdeg_b VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40 m=80 $ sets the loop current
xmtpd_b tdiode_b tmirror_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=80 $ unit pfet
xmtpm_b tmirror_b tmirror_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=80 $ unit pfet
xmtkick_b tmirror_b tsense_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=80 $ weak injector
xmtsense_b tsense_b tdiode_b VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=42.32 ps=52.9 m=80 $ outruns the pull-up once running
xmtpull_b tsense_b boost_dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=80 $ very weak pull-up
xmtquiet_b tsense_b boost_dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=80 $ no kick while disabled
xmtoffp_b tmirror_b boost_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=80 $ releases the pfet gates
xmtoffn_b tdiode_b boost_dn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=80 $ grounds the nfet gates
xmtemp_b traw_b tmirror_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 m=80 $ five units
xrtemp_b traw_b VSS VSS sky130_fd_pr__res_high_po w=0.35 l=103.8 m=80 $ ratio to the loop resistor sets the slope
xmtlinkn traw_b boost traw VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ link at the cold corners; long, so it barely leaks when off
xmtlinkp traw_b boost_n traw VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ link; off, its gate sits above the raw node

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

* start-step replica of the tap string and its mid ladder: 32 copies of every device of the
* string, its sink and the sink's reference, run by the late copy of boost and linked to VB_VAR0 and
* VB_VAR1 while boost is high. Every copy carries the string's own current densities, so its taps
* sit at the taps' own levels and the links carry no current once settled; the taps then charge at
* 33 times the string's current. Its reference takes the amplifier's gate only through a
* switch, so the main sink's reference is never disturbed. VB_VAR2 hangs from the supply through
* 4 kOhm and needs no link; a pfet link there, its gate barely above the tap, leaked at 125 C.
* Off, both replicas draw only their switches' leakage (about 12 ua at ff_125C_1v71, none at tt)
xmtapsw_r rtap_top boost_dn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 $ tap string switch
xrtapx_r rtap_top rvar2 VSS sky130_fd_pr__res_high_po w=0.35 l=4.3 m=32 $ upper tap near vdd
xrtaphi_r rvar2 rtap_gate VSS sky130_fd_pr__res_high_po w=0.35 l=38.5 m=32 $ upper tap near vdd
xmtapdiode_r rtap_gate rtap_gate rvmid VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=32 $ vth at mid-window, tracks the varactor
xrtapmid_r rtap_gate rvar1 VSS sky130_fd_pr__res_high_po w=0.35 l=70 m=32 $ varactor step lies below vth under full swing
xrtaplo_r rvar1 rvar0 VSS sky130_fd_pr__res_high_po w=0.35 l=215 m=32 $ lower spacing at 2 ua
xmmidsw_r rmid_top boost_dn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 $ ladder switch
xrmidtop_r rmid_top rvmid VSS sky130_fd_pr__res_high_po w=0.35 l=25.3 m=32 $ mid ladder, upper
xrmidbot_r rvmid VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.7 m=32 $ mid ladder, lower
xmsinksrc_r rsink_ref rsrc_g VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=32 $ 2 ua, a tenth of iunit
xmsinkref_r rsink_ref rsink_ref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ 2 ua reference
xmtapsink_r rvar0 rsink_ref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ 2 ua sink
xmrsgn ota_out boost rsrc_g VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica reference gates to the amplifier, no dc
xmrsgp ota_out boost_n rsrc_g VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica reference gates to the amplifier, no dc
xmrsgoff rsrc_g boost_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica reference off, after the gate switch has opened
xmlink0p rvar0 boost_n VB_VAR0 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ link; off, its gate sits above the tap
xmlink0n rvar0 boost VB_VAR0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ link at the cold corners; long, so it barely leaks when off
xmlink1p rvar1 boost_n VB_VAR1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ link; off, its gate sits above the tap
xmlink1n rvar1 boost VB_VAR1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ link at the cold corners; long, so it barely leaks when off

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

cwire_traw traw VSS 3f $ wire load
cwire_tcap tcap VSS 3f $ wire load
cwire_traw_b traw_b VSS 5f $ wire load
cwire_tmirror_b tmirror_b VSS 10f $ wire load
cwire_tdiode_b tdiode_b VSS 10f $ wire load
.ends bias
