.subckt div2 CK Q QB VDD VSS

* input stage, follows while CK is low
XMP1 pu s3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up stack at lvt pfet minimum length
XMP2 s1 CK pu VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up stack at lvt pfet minimum length
XMN1 s1 s3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single pull-down, light load on s3

* precharge stage
XMP3 s2 CK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge within half a 3 GHz cycle
XMN2 s2 s1 pde VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high evaluate stack
XMN3 pde CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high evaluate stack

* output stage, s3 is the divided state
XMP4 s3 s2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ drives s3 and both output inverters
XMN4 s3 CK pdo VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high discharge stack
XMN5 pdo s2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high discharge stack

* output drivers, equal on Q and QB
XMP6 qn s3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small pre-driver keeps s3 light
XMN6 qn s3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small pre-driver keeps s3 light
XMP7 Q qn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ drives the div12 input and wire
XMN7 Q qn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the div12 input and wire
XMP8 QB s3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ same as the Q driver
XMN8 QB s3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the Q driver
Cwire_s3 s3 VSS 1f $ wire load
Cwire_q Q VSS 3f $ wire load
Cwire_qb QB VSS 3f $ wire load
.ends div2
