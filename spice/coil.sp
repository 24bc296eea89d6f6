.subckt coil TP TN CT
* two coupled halves, 2.0 nH differential (0.8 nH each, k 0.25 aiding)
lp TP xp 0.8n
ln xn TN 0.8n
kpn lp ln 0.25

* series loss of the winding, aluminium tempco, q 11 at 2.4 GHz and 27 c
rp xp CT coil_metal 1.371
rn xn CT coil_metal 1.371
.model coil_metal r (tc1=0.0039 tc2=0 tnom=27)

* interwinding and substrate capacitance
cw TP TN 8f
csp TP 0 20f
csn TN 0 20f
.ends coil
