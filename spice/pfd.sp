.subckt pfd REF FB EN UP DN UPB DNB LOCKWIN VDD VSS
* input buffers
* the set stack's delay grows with the edge time at its input. Each input meets an inverter
* whose threshold sits well below mid-supply, so a slow rising edge trips it early, which
* takes back most of that growth; only rising edges are timed
xrefinn ref_m REF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ fast output against a slow input edge
xrefinp ref_m REF VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the nfet, low threshold and a light load on p0
xrefbufn ref_c ref_m VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one sharp edge into the set stack
xrefbufp ref_c ref_m VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one sharp edge into the set stack
xfbinn fb_m FB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches the reference side
xfbinp fb_m FB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the reference side
xfbbufn fb_c fb_m VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the reference side
xfbbufp fb_c fb_m VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches the reference side

* edge latches
* each side is set by its input edge through one sized stack and holds through its own
* output. The kit's flip-flops took 420 to 490 ps from clock to q at ss_125C_1v71, and their
* minimum devices moved the two sides 40 to 50 ps apart under mismatch, which the loop took
* up as locked error. arm is set while the input is low and cleared by q or the reset, so an
* input that is still high after the reset cannot set its side again. The clock device sits
* at the output, so the stack's lower nodes wait discharged
xuparm upq up_arm_x reset_m VSS VSS VDD VDD arm_up sky130_fd_sc_hd__nor3_1
xuparmx ref_m arm_up VSS VSS VDD VDD up_arm_x sky130_fd_sc_hd__nor2_1
xupsetclk up_n ref_c up_set_a VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 12 um for a 30 ps fall into the output stage, 2.5 mv sigma of vth
xupsetarm up_set_a arm_up up_set_b VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ as wide as the clock device
xupsetrst up_set_b reset_d VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ as wide as the clock device
xupholdn up_n upq up_hold VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds a set side, never timed
xupholdrst up_hold reset_d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds a set side, never timed
xupresetp up_n reset_d VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ sharp end of the pulse
xupclkp up_pull ref_c VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds a reset side, never timed
xuparmp up_pull arm_up VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds a reset side, never timed
xupholdp up_n upq up_pull VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds a reset side, never timed
xupqn upq up_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ state to the arm gate and the hold pair
xupqp upq up_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ state to the arm gate and the hold pair

xdnarm dnq dn_arm_x reset_m VSS VSS VDD VDD arm_dn sky130_fd_sc_hd__nor3_1
xdnarmx fb_m arm_dn VSS VSS VDD VDD dn_arm_x sky130_fd_sc_hd__nor2_1
xdnsetclk dn_n fb_c dn_set_a VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches the up side
xdnsetarm dn_set_a arm_dn dn_set_b VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches the up side
xdnsetrst dn_set_b reset_d VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches the up side
xdnholdn dn_n dnq dn_hold VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the up side
xdnholdrst dn_hold reset_d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the up side
xdnresetp dn_n reset_d VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches the up side
xdnclkp dn_pull fb_c VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the up side
xdnarmp dn_pull arm_dn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the up side
xdnholdp dn_n dnq dn_pull VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the up side
xdnqn dnq dn_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the up side
xdnqp dnq dn_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches the up side

* reset when both are set or while disabled
* the reset gate reads the latches' outputs, so the pulse is three stages long, and each
* output ends on reset_d through its latch's pull-up
xresetpa reset_p up_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ series pair, 8 um for about 200 ps of pulse at tt
xresetpb reset_m dn_n reset_p VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ series pair, 8 um for about 200 ps of pulse at tt
xresetpen reset_m EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the reset while disabled
xresetna reset_m up_n reset_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends the reset, not timed
xresetnb reset_m dn_n reset_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends the reset, not timed
xresetnen reset_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ends the reset, not timed
xresetdrvn reset_d reset_m VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ drives both latches' resets
xresetdrvp reset_d reset_m VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ drives both latches' resets

* up outputs
* upb comes from the inverter path and up from the pass gate; the drivers pull down harder
* than up, so upb falls before up rises and up falls before upb rises (make before break)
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
