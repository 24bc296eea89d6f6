Oscillator core layout
======================

The oscillator core is the IP's one drawn block. It holds the cross-coupled pair, the tail mirror and
its amplitude loop, the three varactor sections with their coupling capacitors and bias resistors, the
temperature varactor, the 4-bit bank with its switches and pull devices, and the fixed tank capacitors.
The coil stays outside, as a pi model in ``spice/coil.sp``. ``layout/osc_core.py`` draws it with
klayout.db into ``build/layout/osc_core.gds`` (``make layout``), 117.2 µm by 328.6 µm.

.. image:: osc_core_layout.png
   :width: 240

Floorplan
---------

The block is mirror-symmetric about its vertical axis: the TN half is drawn and mirrored for TP. From
the top edge down it holds the coil's pins, the fixed capacitors, the pair and tail, the amplitude loop,
the bank and the varactor sections, then the bank's support row and the bias bus at the bottom edge.

- The pair is one row of ten "A A B B B B A A" units, so that both devices share one centroid, with a
  dummy at each end tied to the tail node.
- The tail mirror is two mirrored halves of the switched and fixed tail devices with the diode on the
  axis, all at L = 0.5 µm, with dummies at the ends.
- The bank is built from one unit cell: a 7 µm by 7.17 µm MIM on each side and one switch on the axis.
  Bit k is 2^k identical units, bit 0 lowest. Inside each switch the bankp and bankn fingers overlap on
  met1 only at mid-finger, because their coupling is capacitance that the bank cannot switch out.
- P+ rings surround the nfet groups and n-tap rings the two pfet wells.

Pins
----

TP, TN and VDD (the coil's centre tap) are pins on met5 at the top edge. VSS has a pin at the top on the
tail's source bus and a bus at the bottom. Every other port, and every inner net that a bench probes or
holds (tail, gate_tail, the varactor and bank nodes, the amplitude loop's nets), is labelled in the top
cell, so that the extracted netlist keeps the schematic's names.

Tank sheets
-----------

Each tank net is one met5 sheet from its pin down to the bottom of the bank. The sheet is a 33.3 µm strap
beside the tail and amplitude rows, a 53 µm bridge over the pair, and a 53 µm column over the bank, the
sections and the bias channel. The elements reach it through via4 arrays:

========================  ============================================================================
Element                   Feed
========================  ============================================================================
bank units                a via4 column on each unit's stub at the spine, and one on a met4 rail that
                          joins the far ends of the units' stripes
varactor sections         the spine's via4 column, over a section's height, through the spine to its bar
pair drains               a met4 pad over each drain plate's half of the row, via3 below and via4 above
fixed capacitors          via4 rows on the top plate's upper and lower bars
========================  ============================================================================

Magic takes a via4 as its cut grown by 0.19 µm and a capacitor's via3 as its cut grown by 0.06 µm, and
cuts the via3 where the two meet. Every via4 therefore stays 0.25 µm or more clear of a capacitor's via3
array, and none sits on a stripe.

Capacitance-only extraction drops the resistance of these paths. The layout script computes every path
from the coil pin to each element from its drawn legs and cuts (squares times the sheet resistance, the
cut resistance over the number of cuts in parallel), with the typical values of the kit's Magic tech
file: 0.047 Ω a square for met4, 0.029 Ω for met5, 3.41 Ω a via3 and 0.38 Ω a via4. A sheet leg ends at
the element's mid-height, and a bank bit's path is its worst unit's. The capacitors' own stripes and via3
arrays belong to the capacitor and are not counted, nor is the crowding of the sheet's current into one
element's cuts. The bank share of the drift varactors, fed through the support row's met2 track, holds a
few femtofarads and is left out as well. ``make layout`` prints the table and writes ``spice/coil.sp``
with each side's worst path in series with its coil terminal, on the coil's temperature coefficient.
A test reads the built GDS and counts the squares and cuts along every path again.

The table as drawn (ohms, both sides alike but for the pair's pad):

=========  ======  ======
Element    TP      TN
=========  ======  ======
pair       0.0701  0.0675
fixed      0.0455  0.0455
var0       0.0963  0.0963
var1       0.1186  0.1186
vart       0.1420  0.1420
var2       0.1714  0.1714
bank3      0.1384  0.1384
bank2      0.1567  0.1567
bank1      0.1661  0.1661
bank0      0.1715  0.1715
=========  ======  ======

The column's 2.35 squares of met5 from the bank's top to its foot are most of every far path, and the
via4 arrays of bit 0's single unit (eight cuts) most of the rest.

Checks and extraction
---------------------

``signoff/osc_core.toml`` signs the block off as kind analog: DRC in the kit's KLayout deck and in
Magic's full rules, LVS by Magic's extraction against ``spice/osc_core.sp`` (154 devices and 15 ports),
and capacitance-only extraction.

``make extracted`` runs Magic's extraction through ``layout/extract.toml`` and then
``layout/merge_fingers.py``, which writes ``build/extracted/osc_core_merged.spice``. Magic writes every
finger as a transistor of its own, 361 in all, and the script merges the fingers that share gate, bulk,
length and source and drain nets into one transistor with their summed width, finger count and junctions
(65 in all). The wiring capacitors, 993 of them and 3244 fF in all, pass unchanged. Both configurations
simulate this netlist (``extracted`` in their ``[[cell]]`` entries), and signoff checks that it matches the
schematic and holds Magic's capacitance. At tt the oscillator bench gave the same range and overlap on both
netlists (within 0.1 MHz) in 118 CPU-seconds against 293.

The wiring adds 523 fF to TP and 520 fF to TN, 190 fF to VCTRL. The largest shares on the tank nodes are
to VSS, to the other tank node and to the tail, then to the varactor coupling nodes and the bank nodes.
The tank sheets added about 165 fF a side, most of it from met5 over the capacitors' bottom plates, in
parallel with those capacitors.

Bank step uniformity
--------------------

``make bank-steps CORE=build/extracted/osc_core_merged.spice`` runs every code at V_mid on the extracted
core at a corner. It gives each code's frequency step against the step of an ideal binary bank through the
same two end codes, and each code's added differential capacitance (an AC run at 2.4 GHz) in units of a
fifteenth of code 15's. The table at tt is in the README.
