bias block's unit current into the pump's input
vdd vdd 0 {vdd}
vss vss 0 0
ven ens 0 {vdd}
ren ens en 1k
* the start step is over: the deck starts from the operating point with the bias settled
vstart starts 0 0
rstart starts start 1k

* bias with the oscillator's tail diode stand-in, as in the fitted loop deck
xbias en start nbias iunit vbv0 vbv1 vbv2 vbtemp vdd vss bias
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enabled idle pump, output held at the middle of the window
viunit iunit iunit_cp 0
xcp vss vss vdd vdd vss vss vss vss vss iunit_cp vctrl en vdd vss cp
rforce vctrl vforce 10
vforce vforce 0 {0.4722*vdd}

.option rshunt=1e12
.control
op
let iunit_a = i(viunit)
print iunit_a
let vb_temp_v = v(vbtemp)
print vb_temp_v
.endc
.end
