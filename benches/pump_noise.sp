pump_noise: current noise of the pump into a held VCTRL with UP and DN both on
.param band2=0 band3=1 trim0=0 trim1=0 trim2=1 vlock=0.85
vsupply vdd 0 {vdd}
vss vss 0 0
ven ens 0 {vdd}
ren ens en 1k
vstart starts 0 0
rstart starts start 1k

* bias block with the oscillator's tail diode stand-in, as in the unit current deck
xbias en start nbias iunit vbv0 vbv1 vbv2 vbtemp vdd vss bias
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump at the loop's code, both sides steering into VCTRL
vband2 band2 0 {band2*vdd}
vband3 band3 0 {band3*vdd}
vtrim0 trim0 0 {trim0*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim2 trim2 0 {trim2*vdd}
xcp vdd vdd vss vss band2 band3 trim0 trim1 trim2 iunit vctrl en vdd vss cp

* VCTRL held at the lock; the current through the hold read as a voltage
vhold vctrl 0 dc {vlock} ac 1
hsense sense 0 vhold 1

.option rshunt=1e12
.control
op
let net_a = i(vhold)
echo "pump_net_a = $&net_a"
noise v(sense) vhold dec 10 1k 10g 1
setplot previous
write pump_noise.raw
.endc
.end
