edge_paths: buffers, dividers and the detector's feedback side on a tank-like source
.param fosc=2.4e9 amp=0.6 rsrc=300 csrc=300f tstop=6.6n tmax=4p
.param lsrc={1/((2*3.14159265*fosc)^2*(csrc+15f))}

* supplies
vddo vddo 0 {vdd}
vddd vddd 0 {vdd}
vdiv vdiv 0 {vdd}
vload vload 0 {vdd}
vct ct 0 {vdd}

* tank-like differential source at the nominal swing, as in the buffer deck
vsp srcp 0 dc {vdd} sin({vdd} {amp} {fosc} 0 0 0)
vsn srcn 0 dc {vdd} sin({vdd} {amp} {fosc} 0 0 180)
rsp srcp tp {rsrc}
rsn srcn tn {rsrc}
csp tp 0 {csrc}
csn tn 0 {csrc}
lsp tp ct {lsrc}
lsn tn ct {lsrc}

* buffers and their loads
xout tp tn clkp clkn vddo 0 buf_out
clp clkp 0 100f
cln clkn 0 100f
xbuf tp tn ck vddd 0 buf_div

* dividers and their loads, as in the divider deck
xdiv2 ck q qb vdiv 0 div2
xdiv12 q p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 vdiv 0 div12
xqbloadp qbx qb vload vload sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the div12 input
xqbloadn qbx qb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ copy of the div12 input
xcount0 p0 0 0 vload vload nc0 sky130_fd_sc_hd__clkinv_1
xcount1 p1 0 0 vload vload nc1 sky130_fd_sc_hd__clkinv_1
xcount2 p2 0 0 vload vload nc2 sky130_fd_sc_hd__clkinv_1
xcount3 p3 0 0 vload vload nc3 sky130_fd_sc_hd__clkinv_1
xcount4 p4 0 0 vload vload nc4 sky130_fd_sc_hd__clkinv_1
xcount5 p5 0 0 vload vload nc5 sky130_fd_sc_hd__clkinv_1
xcount6 p6 0 0 vload vload nc6 sky130_fd_sc_hd__clkinv_1
xcount7 p7 0 0 vload vload nc7 sky130_fd_sc_hd__clkinv_1
xcount8 p8 0 0 vload vload nc8 sky130_fd_sc_hd__clkinv_1
xcount9 p9 0 0 vload vload nc9 sky130_fd_sc_hd__clkinv_1
xcount10 p10 0 0 vload vload nc10 sky130_fd_sc_hd__clkinv_1
xcount11 p11 0 0 vload vload nc11 sky130_fd_sc_hd__clkinv_1
croute0 p0 0 25f
croute1 p1 0 25f
croute2 p2 0 25f
croute3 p3 0 25f
croute4 p4 0 25f
croute5 p5 0 25f
croute6 p6 0 25f
croute7 p7 0 25f
croute8 p8 0 25f
croute9 p9 0 25f
croute10 p10 0 25f
croute11 p11 0 25f

* detector on P0; a reference edge at 2 ns sets UP so that P0's edge at 5.8 ns ends a pulse
vref refdrive 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xrefdrv refdrive 0 0 vload vload ref sky130_fd_sc_hd__inv_1
xdetector ref p0 vload up dn upb dnb lockwin vload 0 pfd

* timed run
* the ring starts in the legal state 111111, so P0 rises once the tank has run 5.8 ns
.ic v(xdiv2.s3)=0 v(xdiv12.s3_0)=0 v(xdiv12.s3_1)=0 v(xdiv12.s3_2)=0 v(xdiv12.s3_3)=0 v(xdiv12.s3_4)=0 v(xdiv12.s3_5)=0
.option method=trap
.tran 1p {tstop} 0 {tmax}
.end
