.subckt pfd REF FB EN UP DN UPB DNB LOCKWIN VDD VSS
* phase flip-flops
xflopup REF VDD reset_n VSS VSS VDD VDD upq sky130_fd_sc_hd__dfrtp_1
xflopdn FB VDD reset_n VSS VSS VDD VDD dnq sky130_fd_sc_hd__dfrtp_1

* and reset with delay
xboth upq dnq VSS VSS VDD VDD both_n sky130_fd_sc_hd__nand2_1
xdelay0 both_n VSS VSS VDD VDD delay0 sky130_fd_sc_hd__dlygate4sd1_1
xdelay1 delay0 VSS VSS VDD VDD delay1 sky130_fd_sc_hd__inv_1
xdelay2 delay1 VSS VSS VDD VDD delay2 sky130_fd_sc_hd__inv_1
xreset delay2 EN VSS VSS VDD VDD reset_n sky130_fd_sc_hd__and2_1

* up complements
xupinv upq VSS VSS VDD VDD up_a sky130_fd_sc_hd__inv_1
xuptgn upq VDD up_b VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ pass gate matches the inverter delay
xuptgp up_b VSS upq VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate matches the inverter delay
xupdrv up_a VSS VSS VDD VDD UP sky130_fd_sc_hd__inv_4
xupbdrv up_b VSS VSS VDD VDD UPB sky130_fd_sc_hd__inv_4
xupkn UPB UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper aligns the crossing
xupkp UPB UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak keeper aligns the crossing
xupbkn UP UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper aligns the crossing
xupbkp UP UPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak keeper aligns the crossing

* down complements
xdninv dnq VSS VSS VDD VDD dn_a sky130_fd_sc_hd__inv_1
xdntgn dnq VDD dn_b VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ pass gate matches the inverter delay
xdntgp dn_b VSS dnq VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate matches the inverter delay
xdndrv dn_a VSS VSS VDD VDD DN sky130_fd_sc_hd__inv_4
xdnbdrv dn_b VSS VSS VDD VDD DNB sky130_fd_sc_hd__inv_4
xdnkn DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper aligns the crossing
xdnkp DNB DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak keeper aligns the crossing
xdnbkn DN DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper aligns the crossing
xdnbkp DN DNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak keeper aligns the crossing

* phase window
* the samples come six delay cells (about 2.3 ns) after each edge because the reset
* pulse alone lasts up to 0.75 ns at ss; an earlier sample would flag clean cycles
xerror upq dnq VSS VSS VDD VDD error sky130_fd_sc_hd__or2_1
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
