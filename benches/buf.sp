buffers on a tank-like source
.param fosc=2.4e9 rsrc=300 csrc=300f
.param lsrc={1/((2*3.14159265*fosc)^2*(csrc+15f))}
.csparam vdd={vdd}
.csparam fosc={fosc}
.option method=trap

* supplies
VDDO vddo 0 {vdd}
VDDD vddd 0 {vdd}
VDDL vddl 0 {vdd}
VCT ct 0 {vdd}

* tank-like differential source
* the shunt coil returns both sides to vdd as the centre tap does, and resonates with csrc and the
* buffer inputs, so TP and TN swing by about the source amplitude
VSP srcp 0 dc {vdd} ac 1 sin({vdd} 0.6 {fosc} 0 0 0)
VSN srcn 0 dc {vdd} ac 1 180 sin({vdd} 0.6 {fosc} 0 0 180)
RSP srcp tp {rsrc}
RSN srcn tn {rsrc}
CSP tp 0 {csrc}
CSN tn 0 {csrc}
LSP tp ct {lsrc}
LSN tn ct {lsrc}

* current probes into each buffer
VIOP tp tpo 0
VION tn tno 0
VIDP tp tpd 0
VIDN tn tnd 0

XOUT tpo tno clkp clkn vddo 0 buf_out
XDIV tpd tnd ck vddd 0 buf_div

* sampler input
CLP clkp 0 100f
CLN clkn 0 100f

* div2 on ck, with div12's input inverter on q and a copy on qb
XDIV2 ck q qb vddl 0 div2
XMPQ qx q vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the div12 input
XMNQ qx q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the div12 input
XMPQB qbx qb vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the div12 input
XMNQB qbx qb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the div12 input

.control
let w = 2*pi*fosc
let period = 1/fosc
let half = vdd/2
let low = 0.2*vdd
let high = 0.8*vdd
let k = 1

* small-signal input capacitance
ac lin 1 $&fosc $&fosc
let cin_ac_out_tp = imag(i(viop)/v(tp))/w
let cin_ac_out_tn = imag(i(vion)/v(tn))/w
let cin_ac_div_tp = imag(i(vidp)/v(tp))/w
let cin_ac_div_tn = imag(i(vidn)/v(tn))/w
print cin_ac_out_tp cin_ac_out_tn cin_ac_div_tp cin_ac_div_tn

* smallest, nominal and largest tank swing
set amps = ( 0.4 0.6 0.8 )
set tags = ( small nominal large )
repeat 3
  set amp = $amps[$&k]
  set tag = $tags[$&k]
  alter @vsp[sin] = [ $&vdd $amp $&fosc 0 0 0 ]
  alter @vsn[sin] = [ $&vdd $amp $&fosc 0 0 180 ]

  * twelve whole cycles after the coupling nodes settle
  tran 1p 12n 7n 8.3p
  meas tran tp_max max v(tp)
  meas tran tp_min min v(tp)
  meas tran clkp_max max v(clkp)
  meas tran clkp_min min v(clkp)
  meas tran clkn_max max v(clkn)
  meas tran clkn_min min v(clkn)
  meas tran ck_max max v(ck)
  meas tran ck_min min v(ck)
  meas tran t_tp when v(tp)=$&vdd rise=last
  meas tran t_clkp when v(clkp)=$&half rise=last
  meas tran t_clkn when v(clkn)=$&half fall=last
  meas tran t_ck when v(ck)=$&half rise=last
  meas tran t_rise_lo when v(clkp)=$&low rise=last
  meas tran t_rise_hi when v(clkp)=$&high rise=last
  meas tran t_fall_hi when v(clkp)=$&high fall=last
  meas tran t_fall_lo when v(clkp)=$&low fall=last
  meas tran t_q_first when v(q)=$&half rise=1
  meas tran t_q_last when v(q)=$&half rise=5
  meas tran i_out avg i(vddo) from=7n to=12n
  meas tran i_div avg i(vddd) from=7n to=12n

  * edges taken modulo one period
  let delay_clkp = t_clkp - t_tp
  if delay_clkp < 0
    let delay_clkp = delay_clkp + period
  end
  let delay_ck = t_ck - t_tp
  if delay_ck < 0
    let delay_ck = delay_ck + period
  end
  let skew = t_clkp - t_clkn
  if skew > period/2
    let skew = skew - period
  end
  if skew < -period/2
    let skew = skew + period
  end
  let rise = t_rise_hi - t_rise_lo
  if rise < 0
    let rise = rise + period
  end
  let fall = t_fall_lo - t_fall_hi
  if fall < 0
    let fall = fall + period
  end
  let f_q = 4/(t_q_last - t_q_first)
  let tp_amp = (tp_max - tp_min)/2
  let power_out = -i_out*vdd
  let power_div = -i_div*vdd
  echo "tp_amp_$tag = $&tp_amp"
  echo "clkp_max_$tag = $&clkp_max"
  echo "clkp_min_$tag = $&clkp_min"
  echo "clkn_max_$tag = $&clkn_max"
  echo "clkn_min_$tag = $&clkn_min"
  echo "ck_max_$tag = $&ck_max"
  echo "ck_min_$tag = $&ck_min"
  echo "delay_clkp_$tag = $&delay_clkp"
  echo "delay_ck_$tag = $&delay_ck"
  echo "skew_clkp_clkn_$tag = $&skew"
  echo "rise_clkp_$tag = $&rise"
  echo "fall_clkp_$tag = $&fall"
  echo "f_div2_$tag = $&f_q"
  echo "power_out_$tag = $&power_out"
  echo "power_div_$tag = $&power_div"

  * duty and the fundamental of the input current
  linearize v(tp) v(tn) v(clkp) v(clkn) v(ck) i(viop) i(vion) i(vidp) i(vidn)
  let wt = w*time
  let duty_clkp = mean(v(clkp) gt half)
  let duty_clkn = mean(v(clkn) gt half)
  let duty_ck = mean(v(ck) gt half)
  let avp = 2*mean(v(tp)*cos(wt))
  let bvp = 2*mean(v(tp)*sin(wt))
  let avn = 2*mean(v(tn)*cos(wt))
  let bvn = 2*mean(v(tn)*sin(wt))
  let cin_out_tp = 2*(mean(i(viop)*cos(wt))*bvp - mean(i(viop)*sin(wt))*avp)/((avp^2 + bvp^2)*w)
  let cin_out_tn = 2*(mean(i(vion)*cos(wt))*bvn - mean(i(vion)*sin(wt))*avn)/((avn^2 + bvn^2)*w)
  let cin_div_tp = 2*(mean(i(vidp)*cos(wt))*bvp - mean(i(vidp)*sin(wt))*avp)/((avp^2 + bvp^2)*w)
  let cin_div_tn = 2*(mean(i(vidn)*cos(wt))*bvn - mean(i(vidn)*sin(wt))*avn)/((avn^2 + bvn^2)*w)
  let rin_out_tp = (avp^2 + bvp^2)/(2*(mean(i(viop)*cos(wt))*avp + mean(i(viop)*sin(wt))*bvp))
  let rin_div_tp = (avp^2 + bvp^2)/(2*(mean(i(vidp)*cos(wt))*avp + mean(i(vidp)*sin(wt))*bvp))

  echo "duty_clkp_$tag = $&duty_clkp"
  echo "duty_clkn_$tag = $&duty_clkn"
  echo "duty_ck_$tag = $&duty_ck"
  echo "cin_out_tp_$tag = $&cin_out_tp"
  echo "cin_out_tn_$tag = $&cin_out_tn"
  echo "cin_div_tp_$tag = $&cin_div_tp"
  echo "cin_div_tn_$tag = $&cin_div_tn"
  echo "rin_out_tp_$tag = $&rin_out_tp"
  echo "rin_div_tp_$tag = $&rin_div_tp"
  let k = k + 1
end
.endc
.end
