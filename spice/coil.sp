.subckt coil TP TN CT
* two coupled halves, 2.0 nH differential (0.8 nH each, k 0.25 aiding)
lp tp_coil xp 0.8n
ln xn tn_coil 0.8n
kpn lp ln 0.25

* series loss of the winding, aluminium tempco, q 11 at 2.4 GHz and 27 c
rp xp CT coil_metal 1.371
rn xn CT coil_metal 1.371
.model coil_metal r (tc1=0.0039 tc2=0 tnom=27)

* the drawn core's tank straps
rstrapp TP tp_coil coil_metal 0.0689
rstrapn TN tn_coil coil_metal 0.0689

* interwinding and substrate capacitance
cw tp_coil tn_coil 8f
csp tp_coil 0 20f
csn tn_coil 0 20f
.ends coil
