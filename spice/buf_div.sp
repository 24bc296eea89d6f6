.subckt buf_div TP TN CK VDD VSS

* input coupling
XCP TP inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 ff against about 2 ff of gate
XCN TN inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matched dummy

* self-biased inverters
XRP x1p inp VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ about 38 kohm, high-pass near 0.3 ghz
XRN x1n inn VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ matched dummy
XM1P x1p inp VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gain against class-a current
XM2P x1p inp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice n, trip near mid-rail
XM1N x1n inn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched dummy
XM2N x1n inn VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched dummy

* squaring stage
XM3P x2p x1p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same ratio, same trip point
XM4P x2p x1p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same ratio, same trip point
XM3N x2n x1n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched dummy
XM4N x2n x1n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched dummy

* output to div2
XM5 x3 x2p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out about 2
XM6 x3 x2p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out about 2
XM7 CK x3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ drives the tspc clock load
XM8 CK x3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives the tspc clock load

* wire loads
CWTP TP VSS 3f $ wire load
CWTN TN VSS 3f $ wire load
CWX2 x2n VSS 3f $ wire load
CWCK CK VSS 5f $ wire load

.ends buf_div
