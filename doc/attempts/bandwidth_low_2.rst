bandwidth_low, second attempt: the pump's charge gain at V_lo mended on the dump node
======================================================================================

What was tried
--------------

The three open-loop charge-gain probes of the model bench were run alone (`benches/gain_probe.py`) with
the pump's inner nodes and switch currents written out. At V_lo the detector's net window followed the
error and the UP switches, saturated there, delivered their whole current. The DN switches, in triode
near V_lo, split the sink current between dump and VCTRL by the two drain voltages during their
hand-over, and the dump node moved by 10 to 45 mV against VCTRL while one side of the pump ran alone
for the error. The dump node's capacitor went from 1 pF to 8 pF (4 pF and 16 pF read lower in the probe).

Figure and run
--------------

Model bench on the schematic, commit f71ca72, one corner a run:
`signoff sim signoff/giatank.toml model --corner C --out /work/runs/wt-gain_model_C`.

=======================  ===========  ============  ============  ============  ============
Figure                   tt_27C_1v80  ss_125C_1v71  ff_m40C_1v89  ff_125C_1v71  ss_m40C_1v89
=======================  ===========  ============  ============  ============  ============
bw_min_mhz               1.74         1.72          1.64          1.80          1.51
bw_max_mhz               2.57         2.43          2.70          2.68          2.62
pm_min_deg               63.5         61.5          65.1          59.9          65.1
charge_gain_ratio_lo     0.82         0.81          0.79          0.86          0.75
charge_gain_ratio_mid    0.89         0.89          0.90          0.93          0.89
charge_gain_ratio_hi     0.89         0.88          0.89          0.90          0.90
pump_mismatch_pct        0.27         1.58          0.34          1.51          0.44
pfd_reset_ps             191          248           155           188           195
=======================  ===========  ============  ============  ============  ============

The same runs read the UP/DN window mismatch at −6.6 to +0.3 ps and the pump's turn-on at 40 to 60 ps. The
pump and detector draw 3.53 to 3.98 mW on the pump_pfd deck, as before.

What remains
------------

The row is met at every corner, with under 1 % to spare at ss_m40C_1v89. The ratio at V_lo is still 0.84 of
that at V_mid there, because the DN switches' hand-over also follows VCTRL's own step of about 12 mV.
The probe's open-loop memory of VCTRL at V_lo rose from 0.11 to 0.16 pF to 0.19 to 0.23 pF with the
larger capacitor (`python3 benches/gain_probe.py --corner C --dir /work/runs/wt-gain_probe0_C --trace`
against the same probe with the 8 pF pump in /work/runs/wt-gain_try_H_ss and /work/runs/wt-gain_try_H_ff),
which the loop bench's model takes. A 4 % larger R1 would move every fc up by about 4 % (an estimate,
not run), to about 1.57 MHz at ss_m40C_1v89, but bandwidth_high to about 2.81 MHz at ff_m40C_1v89, and
the drift bench's bandwidth_high, which takes the DC currents and already reads 3.11 MHz there, further
out.
