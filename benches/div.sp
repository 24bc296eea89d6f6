div2 and div12 at the oscillator frequency
.param fin=2.4e9 tstop=35n tsave=5n tmax=8.3p

* supplies
Vin_supply vin 0 {vdd}
Vdiv2 vdd2 0 {vdd}
Vdiv12 vdd12 0 {vdd}
Vload vload 0 {vdd}

* clock through a kit inverter, as from buf_div
Vsource src 0 pulse({vdd} 0 {0.25/fin} 40p 40p {0.5/fin-40p} {1/fin})
Rsource src srcr 100
Xdriver srcr 0 0 vin vin ck sky130_fd_sc_hd__inv_4

* dividers
Xdiv2 ck q qb vdd2 0 div2
Xdiv12 q p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 vdd12 0 div12

* qb carries the same input stage as div12's clock buffer
XMP_dummy qbx qb vload vload sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the div12 input
XMN_dummy qbx qb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ copy of the div12 input

* phase loads as in the loop deck: the detector's feedback input on p0 (its reference held low)
* and a clock inverter, the counter's clock pin, on every phase
Xdetector 0 p0 vload up dn upb dnb lockwin vload 0 pfd
Xcount0 p0 0 0 vload vload nc0 sky130_fd_sc_hd__clkinv_1
Xcount1 p1 0 0 vload vload nc1 sky130_fd_sc_hd__clkinv_1
Xcount2 p2 0 0 vload vload nc2 sky130_fd_sc_hd__clkinv_1
Xcount3 p3 0 0 vload vload nc3 sky130_fd_sc_hd__clkinv_1
Xcount4 p4 0 0 vload vload nc4 sky130_fd_sc_hd__clkinv_1
Xcount5 p5 0 0 vload vload nc5 sky130_fd_sc_hd__clkinv_1
Xcount6 p6 0 0 vload vload nc6 sky130_fd_sc_hd__clkinv_1
Xcount7 p7 0 0 vload vload nc7 sky130_fd_sc_hd__clkinv_1
Xcount8 p8 0 0 vload vload nc8 sky130_fd_sc_hd__clkinv_1
Xcount9 p9 0 0 vload vload nc9 sky130_fd_sc_hd__clkinv_1
Xcount10 p10 0 0 vload vload nc10 sky130_fd_sc_hd__clkinv_1
Xcount11 p11 0 0 vload vload nc11 sky130_fd_sc_hd__clkinv_1

* each phase's route to the logic, 125 um at 0.2 fF/um
Croute0 p0 0 25f
Croute1 p1 0 25f
Croute2 p2 0 25f
Croute3 p3 0 25f
Croute4 p4 0 25f
Croute5 p5 0 25f
Croute6 p6 0 25f
Croute7 p7 0 25f
Croute8 p8 0 25f
Croute9 p9 0 25f
Croute10 p10 0 25f
Croute11 p11 0 25f

* start in the legal state 000000, with div2's Q low so that the s3 nodes keep it
.ic v(xdiv2.s3)=0 v(xdiv12.s3_0)={vdd} v(xdiv12.s3_1)={vdd} v(xdiv12.s3_2)={vdd} v(xdiv12.s3_3)={vdd} v(xdiv12.s3_4)={vdd} v(xdiv12.s3_5)={vdd}

.option method=trap
.tran 1p {tstop} {tsave} {tmax}

.control
run
wrdata div.dat v(ck) v(q) v(qb) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) i(vdiv2) i(vdiv12)
.endc
.end
