.subckt cp UP DN UPB DNB BAND2 BAND3 TRIM0 TRIM1 TRIM2 IUNIT VCTRL EN VDD VSS
* unit current input
xunit IUNIT IUNIT unit_s VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ w/l 4/1, 2.5 ua a finger
xunitsw unit_s VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the band switch drop

* band scale 16 : 19 : 22 : 25 fingers
xbandbase band_sum IUNIT band_base_s VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 16 fingers, band code 0
xbandbasesw band_base_s VDD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ dummy switch, 0.5 um a finger
xband2 band_sum IUNIT band2_s VSS sky130_fd_pr__nfet_01v8 w=3 l=2 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 3 fingers for band2
xband2sw band2_s BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.5 um a finger
xband3 band_sum IUNIT band3_s VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 $ 6 fingers for band3
xband3sw band3_s BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.5 um a finger
xenable trim_in EN band_sum VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the reference when off

* trim mirror
* input fingers 25 + 7 - code, output fingers 25 + code, so the gain is (25 + k) / (32 - k):
* 0.781 at code 0 to 1.280 at code 7 (1.64x by design) in near-even steps of 7.0 to 7.4 %
* each finger is selected by a pmos at its source with the whole supply on its gate, and every
* output drain sits on NB, so the ratios hold down to 1.71 v at -40 c on slow devices. an nmos
* select between an output and NB has its source near 0.72 v and there too little overdrive
xtrimin trim_in trim_in trim_in_s VDD sky130_fd_pr__pfet_01v8 w=50 l=2 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 $ 25 base fingers of 2/2
xtriminsw trim_in_s VSS VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=5 ad=2.175 as=2.175 pd=16.74 ps=16.74 $ dummy switch, 0.5 um a finger
xtrimin0 trim_in trim_in trim_in0_s VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 finger, in while trim0 is low
xtrimin0sw trim_in0_s TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um a finger
xtrimin1 trim_in trim_in trim_in1_s VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 fingers, in while trim1 is low
xtrimin1sw trim_in1_s TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um a finger
xtrimin2 trim_in trim_in trim_in2_s VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 fingers, in while trim2 is low
xtrimin2sw trim_in2_s TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um a finger
xtrimout NB trim_in trim_out_s VDD sky130_fd_pr__pfet_01v8 w=50 l=2 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 $ 25 base fingers
xtrimoutsw trim_out_s VSS VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=5 ad=2.175 as=2.175 pd=16.74 ps=16.74 $ dummy switch, 0.5 um a finger
xtrimout0 NB trim_in trim_out0_s VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 finger, out while trim0 is high
xtrimout0sw trim_out0_s trim0_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um a finger
xtrimout1 NB trim_in trim_out1_s VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 fingers, out while trim1 is high
xtrimout1sw trim_out1_s trim1_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um a finger
xtrimout2 NB trim_in trim_out2_s VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 fingers, out while trim2 is high
xtrimout2sw trim_out2_s trim2_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um a finger

* trim select inverters
xtrim0p trim0_n TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xtrim0n trim0_n TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xtrim1p trim1_n TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xtrim1n trim1_n TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xtrim2p trim2_n TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xtrim2n trim2_n TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* sink reference and output
xnbias NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ ratio 18 to the sink, 10 um fingers
xnboff NB enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sink off
xsink sink NB VSS VSS sky130_fd_pr__nfet_01v8 w=1080 l=2 nf=108 ad=156.6 as=159.5 pd=1111.32 ps=1131.9 $ 1.0 ma at band 8, vdsat near 0.15 v, long for output resistance
xdnon VCTRL DN sink VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 0.07 v drop at 0.35 v, narrow for little gate charge
xdnoff dump DNB sink VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches dnon

* source output
xsource source PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1080 l=1 nf=108 ad=156.6 as=159.5 pd=1111.32 ps=1131.9 $ lvt keeps pg near 1.1 v, room for the trim pairs
xupon VCTRL UPB source VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 0.11 v drop at 1.35 v and 1.71 v, narrow for little gate charge
xupoff dump UP source VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ matches upon
xupdummy source UPB source VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ gate charge against up's rise, sized for zero offset at tt
xpgoff PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the source off

* replica at 1/18 with both switches on
xrepsink rep_sink NB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ sink fingers
xrepdn rep VDD rep_sink VSS sky130_fd_pr__nfet_01v8 w=1.11 l=0.15 nf=1 ad=0.3219 as=0.3219 pd=2.8 ps=2.8 $ switch scaled 1/18
xrepup rep VSS rep_source VDD sky130_fd_pr__pfet_01v8 w=2.67 l=0.15 nf=1 ad=0.7743 as=0.7743 pd=5.92 ps=5.92 $ switch scaled 1/18
xrepsource rep_source PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ source fingers
xrepcap rep VSS sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1 $ 8 pf, dominant pole of the replica loop

* source gate: a diode at 1/18 of the source fed by a 1/18 copy of the sink, trimmed by
* two transconductors whose outputs cancel at PG when the replica sits at vctrl
* the transconductors see vctrl through about 1 us: the replica node must be charged to follow
* vctrl, and the 18 times larger source then sends that current into the dump node for as long
* as the follow lasts, which the next pulses pass on to vctrl
xslowr VCTRL vctrl_slow VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, with 3.3 pf near 1 us
xslowc vctrl_slow VSS sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6 $ 3.3 pf, mim for low leakage
xpgdiode PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 1/18 of the source, a stiff gate against the source's drain coupling
xpgbase PG NB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 1/18 of the sink
xntail ntail IUNIT VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18 $ 100 ua, keeps the correction's gain with the stiffer gate
xnrep nrep rep ntail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ works above 0.65 v
xnref PG vctrl_slow ntail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ works above 0.65 v
xnrepdiode nrep nrep VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unity mirror
xnrepout PG nrep VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unity mirror
xptail ptail PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ 100 ua, keeps the correction's gain with the stiffer gate
xprep prep rep ptail VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ works below 0.95 v
xpref pref vctrl_slow ptail VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ works below 0.95 v
xprepdiode prep prep VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ unity mirror
xprepout PG prep VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ unity mirror
xprefdiode pref pref VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ unity mirror
xprefout pref_up pref VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ unity mirror
xprefupdiode pref_up pref_up VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unity mirror
xprefupout PG pref_up VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unity mirror

* dump follower, rail-to-rail input
* the source and sink nodes swing between dump and vctrl at every pulse, and any difference
* between the two comes back to vctrl as charge. The follower therefore has wide inputs and
* 200 ua tails, about 450 ohm at dump.
* while a phase error lets one side run alone, the other side's current stays on dump. Near
* v_lo the dn switches are in triode and split the sink current by their drain voltages during
* the hand-over, so dump must stay within a few mv of vctrl through the pulse
xdumpntail dump_ntail IUNIT VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=80 ad=11.6 as=11.89 pd=103.2 ps=105.78 $ 200 ua tail, low output resistance at dump
xdumpnplus dump_nload VCTRL dump_ntail VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ nmos input half
xdumpnminus dump dump dump_ntail VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ nmos input half
xdumpnload dump_nload dump_nload VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ mirror load
xdumpnmirror dump dump_nload VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ mirror load
xdumpptail dump_ptail PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.78 $ 200 ua tail, low output resistance at dump
xdumppplus dump_pload VCTRL dump_ptail VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ pmos input half
xdumppminus dump dump dump_ptail VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ pmos input half
xdumppload dump_pload dump_pload VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ mirror load
xdumppmirror dump dump_pload VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ mirror load
xdumpcap dump VSS sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1 $ 8 pf, holds dump within a few mv of vctrl while one side of the pump runs alone

* amplifier bias and enable
xpbiasfeed PBIAS IUNIT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ 12.5 ua
xpbias PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ tail mirror diode
xenp enable_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xenn enable_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
.ends cp
