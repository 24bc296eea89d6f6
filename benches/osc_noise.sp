oscillator device noise at frozen instants of one cycle
* the stage adds the core with its inner nets brought out, a source for each of them, and the control
* block that sets every source and both gains for each instant in turn

* tank nodes at the instant's level, the core's inputs at their cycle means
Vtp tp 0 0
Vtn tn 0 0
Vcore vdd_core 0 {vdd}
Vctrl vctrl 0 {lv_vctrl}
Vvar0 vb_var0 0 {lv_vb_var0}
Vvar1 vb_var1 0 {lv_vb_var1}
Vvar2 vb_var2 0 {lv_vb_var2}
Vtemp vb_temp 0 {lv_vb_temp}
Vnbias nbias 0 {lv_nbias}
Ven en 0 {lv_en}
Vb0 band0 0 {lv_band0}
Vb1 band1 0 {lv_band1}
Vb2 band2 0 {lv_band2}
Vb3 band3 0 {lv_band3}
Xcoil tp tn vdd_core coil
CORE

* the instantaneous frequency noise h_tp i(vtp) + h_tn i(vtn), noiseless
Htp fnoise fmid Vtp 0
Htn fmid 0 Vtn 0

* the analysis input, a source that reaches nothing
Inoisein nzin 0 dc 0 ac 1
Rnzin nzin 0 1
.control
.endc
.end
