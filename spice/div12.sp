.subckt div12_flop CK D Q S3 VDD VSS

* input stage, follows while CK is low
XMP1 pu D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up stack, 1.2 GHz needs no lvt
XMP2 s1 CK pu VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up stack
XMN1 s1 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single pull-down

* precharge stage
XMP3 s2 CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half a 1.2 GHz cycle
XMN2 s2 s1 pde VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high evaluate stack
XMN3 pde CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high evaluate stack

* output stage, s3 holds the state inverted
XMP4 s3 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives s3, Q inverter and splitter
XMN4 s3 CK pdo VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high discharge stack
XMN5 pdo s2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high discharge stack

* true state for the ring
XMP6 Q s3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next flop's input
XMN6 Q s3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the next flop's input
Cwire_q Q VSS 1f $ wire load
.ends div12_flop

* the correcting gate Q0 and (Q2 or not Q5) sits in the input stage of the second flop
.subckt div12_flop_correct CK A B C Q S3 VDD VSS

* input stage with the correcting gate
XMP1 pu A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up branch for A low
XMP1B pub B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up branch for B and C low
XMP1C pu C pub VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up branch for B and C low
XMP2 s1 CK pu VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up stack
XMN1 s1 A pdi VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down A in series
XMN1B pdi B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down B or C
XMN1C pdi C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down B or C

* precharge stage
XMP3 s2 CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half a 1.2 GHz cycle
XMN2 s2 s1 pde VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high evaluate stack
XMN3 pde CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high evaluate stack

* output stage, s3 holds the state inverted
XMP4 s3 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives s3, Q inverter and splitter
XMN4 s3 CK pdo VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high discharge stack
XMN5 pdo s2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high discharge stack

* true state for the ring
XMP6 Q s3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next flop's input
XMN6 Q s3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the next flop's input
Cwire_q Q VSS 1f $ wire load
.ends div12_flop_correct

* a rising s3 comes one stage after a falling one, so the true path rises slowly at its first
* inverter to put P0..P5 and P6..P11 back on even spacing
.subckt div12_phase S3 PT PC VDD VSS

* true path
XMP1 t1 S3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise matches the later s3 rise
XMN1 t1 S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first splitter stage
XMP2 t2 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage
XMN2 t2 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second stage
XMP3 PT t2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ clock pin and 125 um route at the designed p0 edge
XMN3 PT t2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ clock pin and 125 um route at the designed p0 edge

* inverted path
XMP4 c1 VSS S3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, on always
XMN4 c1 VDD S3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, on always
XMP5 c2 c1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage
XMN5 c2 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second stage
XMP6 PC c2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ clock pin and 125 um route at the designed p0 edge
XMN6 PC c2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ clock pin and 125 um route at the designed p0 edge

* cross-coupled pair aligns the two paths
XMP7 c2 t2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the two paths
XMN7 c2 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the two paths
XMP8 t2 c2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the two paths
XMN8 t2 c2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the two paths
Cwire_pt PT VSS 3f $ wire load
Cwire_pc PC VSS 3f $ wire load
.ends div12_phase

.subckt div12 CK P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 VDD VSS

* clock buffer
XMP1 ckb CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on div2's Q
XMN1 ckb CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ light load on div2's Q
XMP2 clk ckb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ full swing on 24 clock gates at 1.5 GHz, ss
XMN2 clk ckb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ full swing on 24 clock gates at 1.5 GHz, ss
Cwire_clk clk VSS 10f $ wire load

* johnson ring
Xflop0 clk q5b q0 s3_0 VDD VSS div12_flop
Xflop1 clk q0 q2 q5b q1 s3_1 VDD VSS div12_flop_correct
Xflop2 clk q1 q2 s3_2 VDD VSS div12_flop
Xflop3 clk q2 q3 s3_3 VDD VSS div12_flop
Xflop4 clk q3 q4 s3_4 VDD VSS div12_flop
Xflop5 clk q4 q5 s3_5 VDD VSS div12_flop

* ring feedback, buffered so that every s3 node carries the same load
XMP3 q5b q5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two flop inputs
XMN3 q5b q5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two flop inputs

* phase outputs
Xphase0 s3_0 P0 P6 VDD VSS div12_phase
Xphase1 s3_1 P1 P7 VDD VSS div12_phase
Xphase2 s3_2 P2 P8 VDD VSS div12_phase
Xphase3 s3_3 P3 P9 VDD VSS div12_phase
Xphase4 s3_4 P4 P10 VDD VSS div12_phase
Xphase5 s3_5 P5 P11 VDD VSS div12_phase
.ends div12
