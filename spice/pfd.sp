.subckt pfd REF FB EN UP DN UPB DNB LOCKWIN VDD VSS
* input buffers
* a flop's clock delay grows with the edge time at its input, by about 12 ps between a 50 ps
* and a 110 ps edge at tt. Each input meets a strong inverter first, with its threshold a
* little below mid-supply, which halves that
xrefinn ref_m REF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ fast output against a slow input edge
xrefinp ref_m REF VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ twice the nfet, threshold below mid-supply
xrefbuf ref_m VSS VSS VDD VDD ref_c sky130_fd_sc_hd__inv_2 $ one sharp edge into the flop clock
xfbinn fb_m FB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches the reference side
xfbinp fb_m FB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ matches the reference side
xfbbuf fb_m VSS VSS VDD VDD fb_c sky130_fd_sc_hd__inv_2 $ one sharp edge into the flop clock

* phase flip-flops
xflopup ref_c VDD reset_d VSS VSS VDD VDD upq sky130_fd_sc_hd__dfrtp_4
xflopdn fb_c VDD reset_d VSS VSS VDD VDD dnq sky130_fd_sc_hd__dfrtp_4

* reset when both are high or while disabled
* the outputs end on reset_d through the gates below, not on the flops' reset to q: that
* path takes about 0.3 ns and depends on how recently the flop was clocked, which bent the
* charge against phase error near lock
xenableinv EN VSS VSS VDD VDD enable_n sky130_fd_sc_hd__inv_1
xreset upq dnq enable_n VSS VSS VDD VDD reset_n sky130_fd_sc_hd__a21oi_2
xresetbufn reset_m reset_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets the pulse with the gates below
xresetbufp reset_m reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the pulse with the gates below
xresetdrvn reset_d reset_m VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ drives four gates and both resets
xresetdrvp reset_d reset_m VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ drives four gates and both resets

* up outputs
* upb comes from the inverter path and up from the pass gate; the drivers pull down harder
* than up, so upb falls before up rises and up falls before upb rises (make before break)
xupgatena up_n upq up_m VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nand with reset_d, drives both paths
xupgatenb up_m reset_d VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nand with reset_d, drives both paths
xupgatepa up_n upq VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ sharp end of the pulse
xupgatepb up_n reset_d VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ sharp end of the pulse
xupinvn up_a up_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ inverter path
xupinvp up_a up_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ inverter path
xuptgn up_n VDD up_b VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ pass gate, sized for equal up and dn windows
xuptgp up_b VSS up_n VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ pass gate, sized for equal up and dn windows
xupbdrvn UPB up_a VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 48 um pfet gates, fast fall
xupbdrvp UPB up_a VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ slower rise, the pump hangs 58 um of gates here
xupdrvn UP up_b VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 48 um pfet gates, fast fall
xupdrvp UP up_b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ slower rise
xupkn UP UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xupkp UP UPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak keeper
xupbkn UPB UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xupbkp UPB UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak keeper

* down outputs
* the same stages; these drivers pull up harder, so dn rises before dnb falls and dnb rises
* before dn falls
xdngatena dn_n dnq dn_m VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nand with reset_d, drives both paths
xdngatenb dn_m reset_d VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nand with reset_d, drives both paths
xdngatepa dn_n dnq VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ sharp end of the pulse
xdngatepb dn_n reset_d VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ sharp end of the pulse
xdninvn dn_a dn_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ inverter path
xdninvp dn_a dn_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ inverter path
xdntgn dn_n VDD dn_b VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ pass gate, sized for equal up and dn windows
xdntgp dn_b VSS dn_n VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ pass gate, sized for equal up and dn windows
xdnbdrvn DNB dn_a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slower fall
xdnbdrvp DNB dn_a VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 20 um nfet gates, fast rise
xdndrvn DN dn_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slower fall
xdndrvp DN dn_b VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 20 um nfet gates, fast rise
xdnkn DN DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xdnkp DN DNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak keeper
xdnbkn DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xdnbkp DNB DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak keeper

* phase window
* the samples come six delay cells (about 2.3 ns) after each edge, long after the pulses of a
* coincident edge have ended (0.3 ns at ss), so that clean cycles are not flagged
xerror up_n dn_n VSS VSS VDD VDD error sky130_fd_sc_hd__nand2_1
xrefdly0 REF VSS VSS VDD VDD refdly0 sky130_fd_sc_hd__dlygate4sd3_1
xrefdly1 refdly0 VSS VSS VDD VDD refdly1 sky130_fd_sc_hd__dlygate4sd3_1
xrefdly2 refdly1 VSS VSS VDD VDD refdly2 sky130_fd_sc_hd__dlygate4sd3_1
xrefdly3 refdly2 VSS VSS VDD VDD refdly3 sky130_fd_sc_hd__dlygate4sd3_1
xrefdly4 refdly3 VSS VSS VDD VDD refdly4 sky130_fd_sc_hd__dlygate4sd3_1
xrefdly5 refdly4 VSS VSS VDD VDD refdly5 sky130_fd_sc_hd__dlygate4sd3_1
xfbdly0 FB VSS VSS VDD VDD fbdly0 sky130_fd_sc_hd__dlygate4sd3_1
xfbdly1 fbdly0 VSS VSS VDD VDD fbdly1 sky130_fd_sc_hd__dlygate4sd3_1
xfbdly2 fbdly1 VSS VSS VDD VDD fbdly2 sky130_fd_sc_hd__dlygate4sd3_1
xfbdly3 fbdly2 VSS VSS VDD VDD fbdly3 sky130_fd_sc_hd__dlygate4sd3_1
xfbdly4 fbdly3 VSS VSS VDD VDD fbdly4 sky130_fd_sc_hd__dlygate4sd3_1
xfbdly5 fbdly4 VSS VSS VDD VDD fbdly5 sky130_fd_sc_hd__dlygate4sd3_1
xlateref refdly5 error EN VSS VSS VDD VDD late_ref sky130_fd_sc_hd__dfrtp_1
xlatefb fbdly5 error EN VSS VSS VDD VDD late_fb sky130_fd_sc_hd__dfrtp_1
xwindow late_ref late_fb VSS VSS VDD VDD LOCKWIN sky130_fd_sc_hd__or2_1
.ends pfd
