.subckt buf_out TP TN CLKP CLKN VDD VSS

* input coupling
XCP TP inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 ff against about 2 ff of gate
XCN TN inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 ff against about 2 ff of gate

* self-biased inverters
XRP x1p inp VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ about 38 kohm, high-pass near 0.3 ghz
XRN x1n inn VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ about 38 kohm, high-pass near 0.3 ghz
XM1P x1p inp VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gain against class-a current
XM2P x1p inp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice n, trip near mid-rail
XM1N x1n inn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gain against class-a current
XM2N x1n inn VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice n, trip near mid-rail

* squaring stage
XM3P x2p x1p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same ratio, same trip point
XM4P x2p x1p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same ratio, same trip point
XM3N x2n x1n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same ratio, same trip point
XM4N x2n x1n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same ratio, same trip point

* cross-coupled keepers
XM5P x2n x2p VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, pulls the pair complementary
XM6P x2n x2p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, pulls the pair complementary
XM5N x2p x2n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, pulls the pair complementary
XM6N x2p x2n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, pulls the pair complementary

* predrivers
XM7P x3p x2p VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fan-out about 3
XM8P x3p x2p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ fan-out about 3
XM7N x3n x2n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fan-out about 3
XM8N x3n x2n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ fan-out about 3

* drivers
XM9P CLKP x3p VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 100 ff edge under 60 ps at ss
XM10P CLKP x3p VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 100 ff edge under 60 ps at ss
XM9N CLKN x3n VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 100 ff edge under 60 ps at ss
XM10N CLKN x3n VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 100 ff edge under 60 ps at ss

* wire loads
CWTP TP VSS 3f $ wire load
CWTN TN VSS 3f $ wire load
CWCP CLKP VSS 10f $ wire load
CWCN CLKN VSS 10f $ wire load

.ends buf_out
