bandwidth_low, first attempt: R1 raised for the pump's charge gain in the loop
===============================================================================

What was tried
--------------

Once the model bench scaled its pump currents by the charge gain measured in the loop, the least fc over
the bands fell below 1.5 MHz at several corners. R1 went from 6.2 to 7.75 kOhm (commit 5823832) to move
the whole range up, since the greatest fc still had room below 3 MHz.

Figure and run
--------------

The clean-clone `.ci/run` of commit 086f3f7 (`signoff run` of both configurations, schematic, model
bench) read:

=====================  ===========  ============  ============  ============  ============
Figure                 tt_27C_1v80  ss_125C_1v71  ff_m40C_1v89  ff_125C_1v71  ss_m40C_1v89
=====================  ===========  ============  ============  ============  ============
bw_min_mhz             1.60         1.59          1.45          1.76          1.39
bw_max_mhz             2.60         2.45          2.63          2.64          2.66
pm_min_deg             63.4         61.3          65.4          60.1          64.9
=====================  ===========  ============  ============  ============  ============

Why it missed
-------------

The charge gain was 0.69 to 0.81 of the DC current at V_lo and 0.86 to 0.92 at V_mid and V_hi, so fc
spanned about 1.9 to 1 over the bands and the window at the res-low corners, and no single R1 fits that
spread between 1.5 and 3 MHz with margin.
