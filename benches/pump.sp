pump: currents per code, idle leakage, dump follower and enable
vsupply VDD 0 {vdd}
iunit VDD iunit 20u

* pump alone, outputs held on, vctrl forced through 10 ohm
vband2 band2 0 0
vband3 band3 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vup up_dc 0 0
vupb upb_dc 0 {vdd}
vdn dn_dc 0 0
vdnb dnb_dc 0 {vdd}
ven en 0 {vdd}
xdc up_dc dn_dc upb_dc dnb_dc band2 band3 trim0 trim1 trim2 iunit vctrl_dc en VDD 0 cp
rforce vctrl_dc vforce 10
vforce vforce 0 {0.4722*vdd}

.option method=trap
.control
let level = @vsupply[dc]

* currents per code, up then down
foreach high 0 1 2 3
  foreach trim 0 1 2 3 4 5 6 7
    let value = (floor($high / 1) % 2) * level
    alter vband2 dc = value
    let value = (floor($high / 2) % 2) * level
    alter vband3 dc = value
    let value = (floor($trim / 1) % 2) * level
    alter vtrim0 dc = value
    let value = (floor($trim / 2) % 2) * level
    alter vtrim1 dc = value
    let value = (floor($trim / 4) % 2) * level
    alter vtrim2 dc = value
    foreach side 1 0
      if $side > 0
        set name = up
        alter vup dc = level
        alter vupb dc = 0
        alter vdn dc = 0
        alter vdnb dc = level
      else
        set name = dn
        alter vup dc = 0
        alter vupb dc = level
        alter vdn dc = level
        alter vdnb dc = 0
      end
      dc vforce 0.3 1.4 0.05
      let volts = v(vctrl_dc)
      let amps = i(vforce)
      echo "code $name $high $trim volts $&volts"
      echo "code $name $high $trim amps $&amps"
    end
  end
end

* idle leakage and enable at band 8, trim 4
alter vband2 dc = 0
alter vband3 dc = level
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = level
alter vup dc = 0
alter vupb dc = level
alter vdn dc = 0
alter vdnb dc = level
dc vforce 0.35 1.35 0.05
let volts = v(vctrl_dc)
let amps = i(vforce)
let dump = v(xdc.dump)
echo "idle volts $&volts"
echo "idle amps $&amps"
echo "idle dump $&dump"
alter vup dc = level
alter vupb dc = 0
alter ven dc = 0
dc vforce 0.35 1.35 0.5
let volts = v(vctrl_dc)
let amps = i(vforce)
echo "disabled volts $&volts"
echo "disabled amps $&amps"
alter ven dc = level

.endc
.end
