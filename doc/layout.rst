Oscillator core layout
======================

The oscillator core is the IP's one drawn block. It holds the cross-coupled pair, the tail mirror and
its amplitude loop, the three varactor sections with their coupling capacitors and bias resistors, the
temperature varactor, the 4-bit bank with its switches and pull devices, and the fixed tank capacitors.
The coil stays outside, as a pi model in ``spice/coil.sp``. ``layout/osc_core.py`` draws it with
klayout.db into ``build/layout/osc_core.gds`` (``make layout``), 113.3 µm by 310.6 µm.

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

TP, TN and VDD (the coil's centre tap) are pins on met5 at the top edge, TP and TN on 16.2 µm straps to the
tank. VSS has a pin at the top on the tail's source bus and a bus at the bottom. Every other port, and
every inner net that a bench probes or holds (tail, gate_tail, the varactor and bank nodes, the amplitude
loop's nets), is labelled in the top cell, so that the extracted netlist keeps the schematic's names.

Straps
------

Capacitance-only extraction drops the tank straps' resistance, which lowers the tank's Q in the hot
corners. The script computes each strap's resistance from its drawn squares and the sheet resistance of
its metal (0.0689 Ω a side, 2.377 squares of met5) and prints it. ``spice/coil.sp`` carries it in series
with each coil terminal, with the coil's temperature coefficient, and a test checks that the two agree.

Checks and extraction
---------------------

``signoff/osc_core.toml`` signs the block off as kind analog: DRC in the kit's KLayout deck and in
Magic's full rules, LVS by Magic's extraction against ``spice/osc_core.sp`` (154 devices and 15 ports),
and capacitance-only extraction.

``make extracted`` runs Magic's extraction through ``layout/extract.toml`` and then
``layout/merge_fingers.py``, which writes ``build/extracted/osc_core_merged.spice``. Magic writes every
finger as a transistor of its own, 361 in all, and the script merges the fingers that share gate, bulk,
length and source and drain nets into one transistor with their summed width, finger count and junctions
(65 in all). The wiring capacitors, 988 of them and 2924 fF in all, pass unchanged. Both configurations
simulate this netlist (``extracted`` in their ``[[cell]]`` entries), and signoff checks that it matches the
schematic and holds Magic's capacitance. At tt the oscillator bench gave the same range and overlap on both
netlists (within 0.1 MHz) in 118 CPU-seconds against 293.

The wiring adds 354 fF to TP and 355 fF to TN, 186 fF to VCTRL. The largest shares on the tank nodes are
to VSS, to the other tank node and to the tail, then to the varactor coupling nodes and the bank nodes.

Bank step uniformity
--------------------

``make bank-steps CORE=build/extracted/osc_core_merged.spice`` runs every code at V_mid on the extracted
core at a corner. It gives each code's frequency step against the step of an ideal binary bank through the
same two end codes, and each code's added differential capacitance (an AC run at 2.4 GHz) in units of a
fifteenth of code 15's. The table at tt is in the README.
