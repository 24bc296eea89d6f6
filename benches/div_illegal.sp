div12 ring started from an illegal state
.param tstop=30n bit0=1 bit1=0 bit2=1 bit3=0 bit4=1 bit5=0

* supplies
Vsupply vdd 0 {vdd}
Vload vload 0 {vdd}

* clock through a kit inverter, as from buf_div
Vsource src 0 pulse({vdd} 0 {0.25/2.4e9} 40p 40p {0.5/2.4e9-40p} {1/2.4e9})
Rsource src srcr 100
Xdriver srcr 0 0 vdd vdd ck sky130_fd_sc_hd__inv_4

* dividers
Xdiv2 ck q qb vdd 0 div2
Xdiv12 q p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 vdd 0 div12

* qb carries the same input stage as div12's clock buffer
XMP_dummy qbx qb vload vload sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the div12 input
XMN_dummy qbx qb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ copy of the div12 input

* phase loads: the detector's feedback input on p0 and one counter flop on every phase
Xdetector 0 p0 vload up dn upb dnb lockwin vload 0 pfd
Xcount0 p0 0 0 0 vload vload cq0 sky130_fd_sc_hd__dfxtp_1
Xcount1 p1 0 0 0 vload vload cq1 sky130_fd_sc_hd__dfxtp_1
Xcount2 p2 0 0 0 vload vload cq2 sky130_fd_sc_hd__dfxtp_1
Xcount3 p3 0 0 0 vload vload cq3 sky130_fd_sc_hd__dfxtp_1
Xcount4 p4 0 0 0 vload vload cq4 sky130_fd_sc_hd__dfxtp_1
Xcount5 p5 0 0 0 vload vload cq5 sky130_fd_sc_hd__dfxtp_1
Xcount6 p6 0 0 0 vload vload cq6 sky130_fd_sc_hd__dfxtp_1
Xcount7 p7 0 0 0 vload vload cq7 sky130_fd_sc_hd__dfxtp_1
Xcount8 p8 0 0 0 vload vload cq8 sky130_fd_sc_hd__dfxtp_1
Xcount9 p9 0 0 0 vload vload cq9 sky130_fd_sc_hd__dfxtp_1
Xcount10 p10 0 0 0 vload vload cq10 sky130_fd_sc_hd__dfxtp_1
Xcount11 p11 0 0 0 vload vload cq11 sky130_fd_sc_hd__dfxtp_1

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

* start state Q0..Q5 = bit0..bit5, with div2's Q low so that every s3 node floats and keeps it
.ic v(xdiv2.s3)=0 v(xdiv12.s3_0)={vdd*(1-bit0)} v(xdiv12.s3_1)={vdd*(1-bit1)} v(xdiv12.s3_2)={vdd*(1-bit2)} v(xdiv12.s3_3)={vdd*(1-bit3)} v(xdiv12.s3_4)={vdd*(1-bit4)} v(xdiv12.s3_5)={vdd*(1-bit5)}

.option method=trap
.tran 1p {tstop} 0 8.3p

.control
run
wrdata div_illegal.dat v(q) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5)
.endc
.end
