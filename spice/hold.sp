.subckt hold VCTRL SEL0 SEL1 HOLD VDD VSS
* ladder of 36 equal segments: v_lo at 10, v_mid at 17, v_hi at 24 from the bottom
xladder0 ladder1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=7.5 $ 2 kohm segment, 26 ua at 1.89 v
xladder1 ladder2 ladder1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder2 ladder3 ladder2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder3 ladder4 ladder3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder4 ladder5 ladder4 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder5 ladder6 ladder5 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder6 ladder7 ladder6 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder7 ladder8 ladder7 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder8 ladder9 ladder8 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder9 tap_lo ladder9 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder10 ladder11 tap_lo VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder11 ladder12 ladder11 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder12 ladder13 ladder12 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder13 ladder14 ladder13 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder14 ladder15 ladder14 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder15 ladder16 ladder15 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder16 tap_mid ladder16 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder17 ladder18 tap_mid VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder18 ladder19 ladder18 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder19 ladder20 ladder19 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder20 ladder21 ladder20 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder21 ladder22 ladder21 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder22 ladder23 ladder22 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder23 tap_hi ladder23 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder24 ladder25 tap_hi VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder25 ladder26 ladder25 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder26 ladder27 ladder26 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder27 ladder28 ladder27 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder28 ladder29 ladder28 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder29 ladder30 ladder29 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder30 ladder31 ladder30 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder31 ladder32 ladder31 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder32 ladder33 ladder32 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder33 ladder34 ladder33 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder34 ladder35 ladder34 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xladder35 VDD ladder35 VSS sky130_fd_pr__res_high_po w=1.41 l=7.5

* select inverters
xsel0_np sel0_n SEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xsel0_nn sel0_n SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xsel1_np sel1_n SEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xsel1_nn sel1_n SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xhold_np hold_n HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xhold_nn hold_n HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* tap select: 00 mid, 01 lo, 1x hi
xmidsel0n tap_mid sel0_n mid_a VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives a gate
xmidsel0p tap_mid SEL0 mid_a VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives a gate
xmidsel1n mid_a sel1_n target VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives a gate
xmidsel1p mid_a SEL1 target VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives a gate
xlosel0n tap_lo SEL0 lo_a VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives a gate
xlosel0p tap_lo sel0_n lo_a VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives a gate
xlosel1n lo_a sel1_n target VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives a gate
xlosel1p lo_a SEL1 target VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives a gate
xhisel1n tap_hi SEL1 target VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives a gate
xhisel1p tap_hi sel1_n target VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives a gate

* bias
xrbias VDD nbias VSS sky130_fd_pr__res_high_po w=0.35 l=120 $ about 10 ua
xnbias nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 10 ua diode
xpbiasfeed pbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 10 ua
xpbias pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 10 ua diode

* input stage, both pairs folded into mirrors so the output level is free
xntail ntail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 10 ua
xnplus n_plus target ntail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ works above 0.65 v
xnminus n_minus sense ntail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ works above 0.65 v
xnplusload n_plus n_plus VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
xnminusload n_minus n_minus VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
xnminusout stage1 n_minus VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sources the minus current
xnplusfold n_fold n_plus VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ plus current to the nmos mirror
xnfolddiode n_fold n_fold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xnfoldout stage1 n_fold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the plus current
xptail ptail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 10 ua
xpplus p_plus target ptail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ works below 0.95 v
xpminus p_minus sense ptail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ works below 0.95 v
xpplusload p_plus p_plus VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xpminusload p_minus p_minus VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xpminusout stage1 p_minus VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the minus current
xpplusfold p_fold p_plus VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ plus current to the pmos mirror
xpfolddiode p_fold p_fold VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
xpfoldout stage1 p_fold VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sources the plus current

* output stage
xdrive out stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ gm near 2 ms at 150 ua
xload out pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=60 ad=17.4 as=17.98 pd=137.4 ps=141.98 $ 150 ua, sources the c1 charge
xzero stage1 comp VSS sky130_fd_pr__res_high_po w=1.41 l=4 $ about 1.2 kohm, moves the zero to the left
xcomp comp out sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pf miller

* output switch with the sense taken past it; the sense falls back to the
* output while the switch is open, so the amplifier never saturates
xoutswn out HOLD VCTRL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 200 ohm
xoutswp out hold_n VCTRL VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 200 ohm
xsenseinn VCTRL HOLD sense VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives a gate
xsenseinp VCTRL hold_n sense VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives a gate
xsenseoutn out hold_n sense VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives a gate
xsenseoutp out HOLD sense VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives a gate
.ends hold
