gm·Rp/2 at band 15, first attempt: tank sheets on met5
======================================================

What was tried
--------------

The tank nets were redrawn as one met5 sheet a side, with via4 arrays on the bank units' stubs and on a
rail at their far ends, the spine's via4 column beside the sections, a pad with via3 and via4 over each
drain plate and via4 rows on the fixed capacitors' bars. The coil model carries each side's worst path
from the coil pin to an element, 0.1715 Ohm (bank bit 0, with the varactor section var2 at 0.1714),
where the strap alone had been 0.0689 Ohm. The sheets also add about 165 fF to each tank node, most of
it in parallel with the capacitors under them.

Figure and run
--------------

Osc bench (``signoff sim signoff/giatank.toml osc``) on the extracted core of this layout with the
generated coil model of commit 0131582:

=====================  ===========  ============  ============  ============  ============
Figure                 tt_27C_1v80  ss_125C_1v71  ff_m40C_1v89  ff_125C_1v71  ss_m40C_1v89
=====================  ===========  ============  ============  ============  ============
gm_rp_half_band0       4.43         2.67          6.70          2.64          6.72
gm_rp_half_band15      3.43         1.97          5.50          1.94          5.48
range_low (GHz)        2.168        2.075         2.272         2.065         2.279
range_high (GHz)       2.575        2.486         2.669         2.483         2.662
band_overlap (%)       46.9         41.7          49.7          38.0          53.4
=====================  ===========  ============  ============  ============  ============

With the strap alone the same bench read 2.10 at ff_125C_1v71, 1.99 with 0.1 Ohm more a side and 1.79
with 0.3 Ohm more.

Why it missed
-------------

About 60 % of the worst path is the sheet itself, 3.85 squares of met5 from the pin at the top edge to
the foot of the column, which no wider sheet fits in the block. The rest is the eight via4 cuts of bit
0's single unit at 0.38 Ohm each. The sheets' capacitance also moves every band down by about 1 %, which
lowers the coil's parallel resistance by about 2 %. The plan's next step is band 15's loaded Rp through
the bank switches' on-resistance, within the range_high and band_overlap margins above.
