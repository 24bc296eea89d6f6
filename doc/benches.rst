Bench methods
=============

Every bench of the sign-off configurations is a command bench that composes plain ngspice decks from
``benches/`` with the corner's models and cells, runs them one after another on one core, and prints
``name = number`` lines. The stage scripts hold the measurements, each with its own tests under
``tests/``.

Oscillator tuning points
------------------------

A tuning point holds VCTRL through 1 kOhm and the filter's C2, starts from its own operating point and
kicks the tank with 2 mA for 0.3 ns. The frequency is counted from differential zero crossings between
4.5 ns and 10 ns, with a maximum step of 8.3 ps, the loop deck's own step. The operating point is reset
before each point, because one solved from the previous point's running tank lands on another bias state.

The decks carry the buffers, the divide-by-2 and, as its load, the 12-phase counter's own input inverter.
The counter itself does not reach the tank through two buffer stages, while it took most of a point's
time and stalled every operating point in gmin and source stepping. The whole-transistor loop deck
carries the full counter.

``make point-accuracy CORNER=...`` runs V_lo, V_mid and V_hi of band 8 for 60 ns and compares the
bench's 10 ns reading with the last 10 ns of the long run. Run on the first-loop core, the difference was
at most 0.16 MHz at tt_27C_1v80, 0.91 MHz at ff_m40C_1v89 and 1.06 MHz at ss_125C_1v71, nearly the same
at the three levels, so slopes between levels carry less than 2 % of it.

Which bench runs which points
-----------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - For
   * - ``osc``
     - every band at 0.35 V and 1.35 V, and bands 0 and 15 at both levels from the core's EN
     - range, overlap, device stress (bands 0 and 15), start-up and gm·Rp/2 (bands 0 and 15)
   * - ``model``
     - every band from V_lo − 0.1 V to V_hi + 0.1 V, through the three holds, at most 0.2 V apart
     - trim, fc and phase margin with the local slope, Kvco flatness
   * - ``gain``
     - the same as ``model``, at slow transistors, −40 °C and 1.71 V alone
     - fc and phase margin after trim at that crossing
   * - ``loop``
     - V_mid of the bands that the logic's binary search asks for, then the model's levels in the chosen
       band, and the node capacitance at the fitted lock point alone
     - band, trim, the fitted oscillator
   * - ``jitter``
     - the same as ``loop``, with the node capacitance at the model's lock point in the chosen band
     - band, trim, lock and local Kvco of the jitter estimate
   * - ``spur``
     - V_mid of the bands that the logic's binary search asks for, then the chosen band at the hold
       block's V_lo and V_hi and 0.1 V either side of V_mid, and the node capacitance at the fitted lock
       over one reference period
     - band, trim, lock, local Kvco, the fitted oscillator
   * - ``model``, drift cases
     - bands 0, 7 and 15 at the three holds and their neighbours at V_mid, at whichever of −40 °C and
       125 °C the corner does not sit at (both at tt_27C_1v80), and 0.04 V either side of each predicted
       lock at both temperatures
     - lock and bandwidth after a temperature change
   * - ``start`` (core)
     - every band at V_lo and V_hi, from a 1 mV kick
     - start-up time and gm·Rp/2
   * - ``monitor``
     - every band at V_mid through the hold block's own mid tap, one 10 ns point each (none under
       mismatch)
     - the frequencies that the logic's monitor and band table read

The model's tuning table is a not-a-knot cubic spline through the points. Its slope at V_lo and V_hi is
within 3 % of the true slope for a varactor whose C–V is a tanh of 0.3 V width or wider, which is
sharper than any band of this oscillator. Three points alone (the holds) miss it by more than 7 %.

Device stress
-------------

The ``osc`` bench reads the stress of every MOS device of the core that the run simulates, the
extracted netlist in sign-off. The devices are parsed from the core's subcircuit with their drain, gate,
source and bulk nets, and the tuning deck writes every one of those nets in bands 0 and 15. Each device's
peak |Vgs|, |Vgd| and |Vds| over a point is taken, and its peak |Vgb| where the bulk is not ground. An
extracted netlist renumbers its devices, so each device is put into a group by its nets alone:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - ``pair``
     - gate on one tank node, drain or source on the other
   * - ``tail``
     - drain or source on ``tail`` or ``tail_var`` (mirror and steering switch)
   * - ``varactor``
     - drain and source on VCTRL
   * - ``temp_varactor``
     - drain and source on VB_TEMP
   * - ``comp_varactor``
     - gate on a tank node, drain and source on one net (the bank's compensation varactors)
   * - ``detector``
     - any other device with its gate on a tank node
   * - ``switch``
     - drain and source on two bank nodes
   * - ``pull``
     - drain or source on a bank node or its pull node (pull-downs and pulls to the off bias)
   * - ``other``
     - the rest (amplitude comparator, references, logic inverters, dummies)

Each device's row figure is the larger of two kinds of run at 0.35 V and 1.35 V in bands 0 and 15. The
first is the tuning point itself from 4.5 ns on, the amplitude loop settled. The second is a start from
the core's EN (``benches/osc_enable.sp``). The bias block runs from its operating point, and the core's
EN rises at 1 ns, so the tail's gate leaves its clamp and charges through the 40 µm res_high_po filter.
The bias's own start only slows NBIAS further, so this is the harsher of the two ways the part starts.
A kick of about 50 µV every 2 ns stands in for the noise that starts the tank. The maximum step is
16.6 ps. The deck halts the transient every 20 ns from 60 ns on and stops at the first halt where the
differential peak of the last 10 ns exceeds that of the 10 ns before by no more than 2 %, and at 300 ns
at the latest. The stage applies the same rule to the written waves and fails the bench where it does not
hold, so every run has passed the start and the amplitude loop's first answer. A part can be enabled
again with VCTRL left anywhere in the window, which is why the window's ends are used.

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken over
   * - ``stress_max_v``
     - the larger of the next two, for every device (``stress_GROUP_v`` by group)
   * - ``stress_settled_max_v``
     - the tuning points from 4.5 ns on
   * - ``stress_enable_max_v``
     - the starts from EN, the whole run
   * - ``stress_start_op_v``
     - the tuning points' whole 10 ns

A line of text names the device that sets ``stress_max_v``, its nets, terminal pair, band, level, run and
time. At every corner that device is the core's enable inverter or a device on its output: at the edge
of EN (0.1 ns through 1 kOhm in the deck) the output overshoots the supply by about 80 mV before it
falls, 1.968 V at ss_m40C_1v89. The tank begins to swing 50 to 90 ns after EN at the cold corners and
120 to 180 ns after it at the hot ones, against start_up's 4.3 ns from a settled operating point, so the
starts from EN take 72 to 84 CPU-seconds at tt and the cold corners and 102 to 108 at the hot ones, about
half of the bench (osc bench on the extracted core, commit f04a692).

A start from EN brings the tail up over some 100 ns, and the amplitude loop follows the swing as it
grows. Its swing then creeps towards the tuning point's settled swing at the rate of the tail's gate
filter, so the settled figure covers what remains after the run. The tuning point instead starts the tank
from its operating point with the whole tail already on, and the amplitude loop trims the upper part of
the tail only after the swing has overshot. At the cold corners the swing reaches about 0.71 V a side
near 2 ns against 0.54 V settled (ss_m40C_1v89, band 0). No enabled part starts this way, so
``stress_start_op_v`` is printed as the deck's harsher bound and the row does not read it.

Kvco flatness
-------------

The plan asks for Kvco within ±10 % of its mean over V_mid ± 0.4 V in every band. The model bench takes it
from its own tuning points, with no run of its own. Each band's local slope is the central difference of
f(V) at every point (one-sided at the two outer points), and the points that lie within 0.4 V of V_mid
(0.472·VDD) are compared with their mean. These are the five points from V_lo to V_hi. The slope at V_lo
and V_hi reaches the points 0.1 V outside them, and the last 0.03 to 0.07 V of the window at each end,
beyond V_lo and V_hi, has no point of its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``band<N>_kvco_low_pct``, ``band<N>_kvco_high_pct``
     - least and greatest local slope of band N, against its mean
   * - ``band<N>_kvco_mean_mhz_per_v``
     - the mean itself
   * - ``kvco_flat_low_pct``, ``kvco_flat_high_pct``
     - the lowest and the highest of those over the bands, with the band in ``kvco_flat_low_band`` and
       ``kvco_flat_high_band``
   * - ``kvco_band8_mhz_per_v``
     - the mean of band 8, the plan's 55 MHz/V

The model bench was run on commit 3a28bd4 (extracted core, the other blocks schematic) at the five
corners. The plan's ±10 % holds at the two hot corners alone. At tt_27C_1v80 and at both cold corners
every band is over +10 % on its high side, and at ss_m40C_1v89 every band is also under −10 % on its low
side, so the local slope spreads further as the junction cools.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``kvco_flat_low_pct`` (band)
     - ``kvco_flat_high_pct`` (band)
     - High side over the bands (%)
     - ``kvco_band8_mhz_per_v``
   * - tt_27C_1v80
     - −9.1 (9)
     - +13.5 (9)
     - +10.7 to +13.5
     - 56.5
   * - ss_125C_1v71
     - −6.2 (0)
     - +8.5 (4)
     - +6.9 to +8.5
     - 53.8
   * - ss_m40C_1v89
     - −15.0 (0)
     - +14.5 (0)
     - +10.6 to +14.5
     - 59.0
   * - ff_125C_1v71
     - −9.7 (13)
     - +8.8 (15)
     - +7.0 to +8.8
     - 51.4
   * - ff_m40C_1v89
     - −12.9 (15)
     - +16.8 (15)
     - +14.2 to +16.8
     - 57.5

Bias block from enable
----------------------

``benches/stage_bias.py`` runs ``benches/bias.sp``: the bias block with the real oscillator core and
coil on its taps and VB_TEMP (couplers, varactor gates, temperature varactors, the follower of the bank's
tcomp feeds, band 15 so that every tcomp capacitor is grounded), VCTRL held at V_mid and the pump's input diode on
IUNIT. The core's own EN is tied low, so its tail stays off and the tank does not oscillate, which keeps
the 3 us transient near one CPU-second; its loads on the bias nodes are the same. EN rises at t = 0
through 1 kOhm and START is high until 1.0 us. The settled level of each node is the operating point of
the same deck with EN high and START low, and each node's settling time is the last time it lies more
than 5 mV from it (a node still outside at 3 us fails the bench). ``bias_settle_us`` is the slowest of
the three taps and VB_TEMP; NBIAS is printed for information, as are the levels and the corner of
VB_TEMP's filter from an AC sweep into its raw node. At tt a second deck runs .noise (default solver) of
VB_TEMP and each tap and prints their densities at 100 kHz and 1 MHz. A run takes 1.2 to 1.4
CPU-seconds a corner, and 0.6 more at tt for the noise.

A variant with the core enabled and oscillating (band 8, tt, kicked at 150 ns, 1.5 us at a maximum
step of 8.3 ps, 170 CPU-seconds, outside the bench) was compared with the same deck with the core held
off. Averaged over 50 ns, the taps stayed within 0.25 mV of the still run from 0.9 us on. VB_TEMP was
0.45 mV lower at 0.975 us and 0.8 mV lower at 1.45 us, still falling by about 0.9 mV a microsecond: the
running tank draws some 20 nA out of VB_TEMP through the temperature varactors and the tcomp feeds, and
VB_TEMP now meets it with about 360 kOhm and 10 us where the old block had 101 kOhm and 0.3 us, so it
should come to rest some 8 mV below its operating point (about 2 mV for the old block). VB_TEMP also
carries the tank's second harmonic, 14 mV peak to peak on its 3.2 pF, as before.

``benches/bias_op.py`` prints the block's operating point with the core's loads (EN high) at the five
corners, and compares it with a saved table (``--save``, ``--against``): every level within 1 mV and
IUNIT within 0.2 %. It was the check that the repairs of R28 and R29 left the levels that every other row
was met with.

Band changes and VB_TEMP
------------------------

The tcomp feeds of the bank hang from tfeed, a follower of VB_TEMP inside the core, so the charge that a
switching bit's tcomp capacitors pass (its bank node moves by the off bias) no longer reaches VB_TEMP's
filter. ``benches/band_kick.py`` measures what is left. It runs core, coil and bias with VCTRL held at
V_mid through 1 kOhm and the filter's C2, the tank kicked at 0.1 ns and BAND driven through 1 kOhm with
0.1 ns edges, trap at a maximum step of 8.3 ps. A single bit is stepped at 150 ns, on from code 0 or off
from code 15, and the run is compared with one that holds the first code. The bench prints VB_TEMP's
difference, averaged over 2 ns to remove the tank's ripple, 80 ns after the step (the search's 8 settle
cycles) and 400 ns after it (the end of a 32-cycle count). The two runs must agree within 0.1 mV before
the step, and a tank whose differential peak falls below 0.2 V fails the run. ``make band-kick`` runs
one corner (``BITS=3`` for the top bit alone, ``CORE=`` for another core netlist). A run takes 75 to 93
CPU-seconds, so about 15 CPU-minutes for a corner with all four bits. The bench is not part of CI.

The follower (nfet pair on a 20 kOhm poly tail, pfet mirror, 0.8 pF on tfeed) sits below the core's port
buses. Its operating points put tfeed 4.5 mV below VB_TEMP at ss_125C_1v71, 3.6 mV at ff_125C_1v71,
1.5 mV at tt and within 0.3 mV at the cold corners, with a tail current of 5 to 22 uA. From enable, in the
bias bench's deck with band 15, tfeed comes within 5 mV of its level 0.61 to 0.78 us after enable at the
five corners, 20 to 80 ns after VB_TEMP. At tt its .noise density is 127, 31 and 16 nV/rtHz at 100 kHz,
1 MHz and 10 MHz against VB_TEMP's 122, 21 and 5.4, and it reaches the tank only through the tcomp
varactors of the bits that are on. These three checks were decks run once on the schematic core of
commit 1850c65 outside the benches, and the model's jitter breakdown was not rerun.

Moves of VB_TEMP in mV at ss_125C_1v71, schematic core. Before: the core of commit b3ba861, tcomp feeds
on VB_TEMP, run build/design/kick_ss125. After: the follower, commit 1850c65, run
build/design/kick_after_ss_125C_1v71.

.. list-table::
   :header-rows: 1

   * - Step
     - Before, 80 ns
     - Before, 400 ns
     - After, 80 ns
     - After, 400 ns
   * - bit 0 on
     - -7.78
     - -3.33
     - -0.15
     - +0.24
   * - bit 0 off
     - +9.36
     - +3.64
     - -0.08
     - -0.07
   * - bit 1 on
     - -17.59
     - -6.96
     - +0.16
     - +0.12
   * - bit 1 off
     - +17.79
     - +7.23
     - -0.04
     - +0.00
   * - bit 2 on
     - -35.21
     - -13.86
     - -0.09
     - +0.28
   * - bit 2 off
     - +22.81
     - +15.32
     - +0.18
     - +0.04
   * - bit 3 on
     - -53.69
     - -29.55
     - -0.41
     - +0.26
   * - bit 3 off
     - +17.04
     - +31.96
     - +0.14
     - -0.12

Bit 3 at the other corners, schematic core, moves of VB_TEMP in mV. Before: the core of commit b3ba861
(``--core``), runs build/design/kick_before_CORNER. After: commit 1850c65, runs
build/design/kick_after_CORNER. A run took 67 to 90 CPU-seconds.

.. list-table::
   :header-rows: 1

   * - Corner and step
     - Before, 80 ns
     - Before, 400 ns
     - After, 80 ns
     - After, 400 ns
   * - tt_27C_1v80, bit 3 on
     - -51.77
     - -27.91
     - +0.10
     - +0.64
   * - tt_27C_1v80, bit 3 off
     - +21.87
     - +30.16
     - +0.35
     - -0.35
   * - ff_125C_1v71, bit 3 on
     - -54.52
     - -30.20
     - -0.13
     - +0.31
   * - ff_125C_1v71, bit 3 off
     - +16.22
     - +32.90
     - +0.32
     - -0.02
   * - ss_m40C_1v89, bit 3 on
     - -47.80
     - -27.73
     - -0.44
     - +0.22
   * - ss_m40C_1v89, bit 3 off
     - +27.98
     - +28.82
     - +0.36
     - -0.16
   * - ff_m40C_1v89, bit 3 on
     - -49.28
     - -28.21
     - -0.27
     - +0.34
   * - ff_m40C_1v89, bit 3 off
     - +28.05
     - +29.64
     - +0.32
     - -0.11

With ``--sequence`` (``make band-search-kick``) the same circuit runs the logic's calibration at
ss_125C_1v71 from its operating point with START high: band 8 through the 1 us start step, the search's
trials 8, 4, 2 and 3 of 44 cycles, the pair 3 and 4 of 140 cycles, and band 4 held at V_lo and then at
V_hi for 290 cycles each through the hold block's own taps, 11.36 us in all. The codes are fixed in the
bench, as the search at that corner goes from code 8 to 3 or 4 on the drawn core. The bits' edges lie
20 ps apart, because three coincident edges stopped the run with a time step too small. The bench prints VB_TEMP at each band
change, and for each of the trim's two counts (30 settle cycles, then 256 counted) the frequency over
the count and over its first and last 32 cycles, and VB_TEMP at its ends. A run takes about 37
CPU-minutes.

Band search at ss_125C_1v71, schematic core, both runs on the deck of commit 1850c65. Before: the core
of commit b3ba861 (``--core``), run build/design/seq_before_ss_125C_1v71, 2229 CPU-seconds. After: the
core of commit 1850c65, run build/design/seq_after_ss_125C_1v71, 2275 CPU-seconds. The schematic core
runs faster than the drawn one, so band 4 lies above 2.4 GHz here, which changes no kick.

.. list-table::
   :header-rows: 1

   * - Reading
     - Before
     - After
   * - VB_TEMP at the change to band 4, 2, 3, 4 (V)
     - 1.1501, 1.1668, 1.1713, 1.1622
     - 1.1498, 1.1495, 1.1491, 1.1473
   * - VB_TEMP across the V_lo count, V (change in mV)
     - 1.1560 to 1.1525 (-3.5)
     - 1.1456 to 1.1438 (-1.8)
   * - VB_TEMP across the V_hi count, V (change in mV)
     - 1.1519 to 1.1485 (-3.5)
     - 1.1434 to 1.1413 (-2.1)
   * - f over the V_lo count (GHz)
     - 2.490146
     - 2.488938
   * - f over the V_hi count (GHz)
     - 2.540426
     - 2.539369
   * - f, last 32 cycles less first 32, V_lo and V_hi (MHz)
     - -0.52, -0.32
     - -0.35, -0.17
   * - f at V_hi less f at V_lo (MHz)
     - 50.28
     - 50.43

Before, the search's changes lifted VB_TEMP by up to 21 mV, and it was still falling through the trim,
so the V_lo count ran about 10 mV and 1.2 MHz above the run with the follower (about 120 MHz/V), and the
span between the two counts, which sets the trim code, read 0.3 % low. After, VB_TEMP still falls by
about 0.7 mV a microsecond through the trim. That is the running tank's draw on VB_TEMP after the start
(section Bias block from enable), which the follower leaves as it was. The V_hi count sees VB_TEMP about
2.2 mV below the V_lo count, so the span reads about 0.26 MHz (0.5 %) low. This remainder is not a band
change and is not mended here.

The plant carries no band-change term. With the follower every single-bit step moves VB_TEMP by at most
0.64 mV at the five corners (bit 3 on at tt, 400 ns after the step), about 0.08 MHz at the 120 MHz/V
read above, a tenth of the trim count's 0.78 MHz and under 0.2 % of its span.

VCTRL node capacitance
----------------------

At each hold level the oscillator runs twice from the same operating point, 0.05 V below the level: once
held, once stepped up by 0.1 V after 20 ns. Both runs carry the same start-up drift, which is larger than
the step's own charge and settles over microseconds through the varactor tap string, so it drops out of
the difference of the two charges. Each charge is integrated between tank crossings, over whole cycles,
because the varactors' ripple current is about a hundred times the step's. The 50 ns window is 3.5 time
constants of the varactor gates' bias feed, so the result is the capacitance that the loop sees at its own
frequencies. The model adds the largest of the three values to the filter's C2.

Pump currents and the unit current
----------------------------------

The pump bench feeds IUNIT from a 20 uA source. The bias block's own current follows VDD over the poly
resistor, 15.8 uA at the res-high corners and 25.4 uA at the res-low ones, and every pump current is a
mirror of it, so the model and loop benches scale the pump bench's currents by the bias block's
current at the corner and temperature. That current is read from an operating point of the bias block
driving the enabled pump (``benches/unit.sp``). The loop bench sweeps the pump only at its own band and
trim code and at the detector's design code, and takes the held levels and the filter from an operating
point and an admittance sweep, since the hold's settling time is the model bench's figure.

The trim rule takes each code's loop gain as the band scale (16, 19, 22 or 25 sixteenths) times the trim
weight (25 + k)/(32 − k). The pump's code error is the largest departure of any of the 32 codes' DC
current, divided by that product, from the mean of the same quotient over the codes, taken for UP and DN
at each of the three holds. It is the project row pump_code_error at the five corners and
crossing_pump_code_error at slow transistors, −40 °C and 1.71 V, both at most 5 %, the plan's share for
the mirrors.

Feedback edge of the fitted deck
--------------------------------

The fitted deck (``benches/loop_fit.sp``) drives the detector's FB input with one period of the counter's
own P0 at the corner, repeated every 24 oscillator cycles, so that the detector answers the same edge as in
the transistor loop. The detector's delay follows the whole shape of its input edge and not its 10-90 %
rise alone. The divider's P0 is slower at its top than a symmetric edge of the same rise, and with a tanh
edge of that rise the transistor loop locked 0.6 to 4.0 ps later than the fitted deck
(``doc/attempts/step_response_8.rst``).

The period comes from the divider deck (``benches/div.sp``) that the model and loop benches already run.
That deck loads P0 with the detector's feedback input, the counter's clock pin and the 25 fF route, so the
table carries the detector's own load and the deck drives FB without an output impedance.
``stage_div.period_table`` takes the last whole period of the record that opens three quarters of a period
before a rise, which puts the wrap from one period to the next in the middle of P0's high part. Time is
counted in oscillator cycles from the rise at half the supply, 24 to the measured period, and that rise is
a point of the table at zero. The table keeps only the points that a straight-line path needs to stay
within 0.2 mV of every simulated sample, and the tolerance is doubled until at most 300 points remain (113
to 151 points at the five corners). A record without such a period, with unevenly spaced rises, or whose
period does not end within a twentieth of the supply of where it began is refused.

The B source reads the table with ``pwl()`` at the fitted phase, f_nom·t + v(dev) oscillator cycles,
folded into the table's period with ``floor()``. In the loop bench's open-loop probe and settling run FB
crosses half the supply within 0.08 ps of each multiple of 24 cycles on average, and within 0.36 ps where
the simulator's step across the edge reaches 31 ps. At tt_27C_1v80 the former tanh edge behind 100 Ohm and
3 fF crossed 3.2 to 3.3 ps after it. In the held probe at tt_27C_1v80 (band 6, trim 3, 0.85 V) the locked
error read 9.96 ps with P0's own wave and 8.00 ps with the tanh edge (``FitDeck.held_probe`` outside
sign-off, on commit f7dc7ad and on commit 496b781 before it).

The reference reaches the detector's REF input from its PWL source through 50 Ohm in both decks. Its
crossing at half the supply lags the programmed edge by 1.18 to 1.38 ps over the five corners, and the two
decks agree on it within 0.05 ps. The loop bench takes it from the fitted deck's open-loop probe
(``reference_delay_ps``).

The tank's ripple on VCTRL
--------------------------

The varactors' channels hang on VCTRL, and their common-mode charge follows the tank's swing at twice
the tank frequency. In the loop deck VCTRL therefore carries a 4.8 GHz ripple of 7 to 21 mV (amplitude,
pre-runs of the loop bench at the five corners) on top of the pump's own pulses, with a fourth harmonic
of 0.2 to 1.2 mV and odd harmonics under 0.13 mV. The detector's DN edge is launched by P0, a divided tank
edge, so the pump switches at the same point of the ripple every cycle and turns part of it into charge.
At ff_m40C_1v89 a ripple of the loop deck's size, injected into the fitted deck at four phases, moved the
open-loop probe's locked error from 10.75 ps to between 7.7 and 15.9 ps (``FitDeck.pump_probe`` outside
sign-off, schematic core, band 15).

The loop bench measures the ripple in the last pre-run of the loop deck, which is the run itself before
the detector is enabled. ``stage_loop.ripple_harmonics`` fits a straight line and the first four
harmonics of the tank to VCTRL over the 24 tank cycles before P0's first rise after the hold, against the
tank's phase counted from that rise (``vctrl_ripple_K_mv`` and ``vctrl_ripple_K_deg``). The fitted deck
puts the same waveform between its filter node and the pump's output (``ripple_source.inc``), against
the fitted oscillator's phase, which passes a multiple of 24 where FB rises. The pump therefore sees the
ripple at the same point of its pulses as in the transistor loop, while the filter node and the
oscillator's fit see none of it. The loop bench runs its pre-runs before the fitted deck's probes and
uses the same pre-runs for the transistor run, so the change costs no run. The model bench, the jitter
bench and the spur bench run the fitted deck without the ripple.

Charge gain of the pump in the loop
-----------------------------------

The pump delivers less charge per unit phase error in the loop than its DC current gives. Near V_lo the
DN switches are in triode and split the sink current between dump and VCTRL during their hand-over by the
two drain voltages, so whatever moves VCTRL or dump within that hand-over changes the DN charge. The
model bench measures it in the fitted deck at the detector's design code with VCTRL free on the filter
(single-cycle kicks of ±20 ps and ±10 ps, the loop bench's open-loop probe), at each of the three holds,
and scales the model's pump currents by the ratio of that charge gain to the DC current, interpolated
over VCTRL. The probes' FB is the counter's own P0 at the corner, as described above. With 8 pF on the
dump node the ratio is 0.78 to 0.89 at V_lo and 0.90 to 0.93 at V_mid and V_hi over the five corners (model
bench on commit dbe2acc, extracted core). With the former tanh edge it was 0.75 to 0.86 and 0.88 to 0.93
(model bench, schematic, runs of the second recorded attempt at bandwidth_low).

The drift cases take the charge gain in the same way at both ends of the junction range. Each probe
starts at the detector's static offset and carries the oscillator's share of the node at its own hold, as
the model's own probes do. At a corner whose temperature is one end of the range, that end's ratios are
the model's own three probes. At the other end the probes take the model bench's static offset, node
capacitances and P0 wave at the corner's own temperature. Over the junction range these move by a few
percent (the node at V_lo by 2 % at tt, P0's rise by 1.5 %), which is within the probe's own scatter
below, and the runs that would measure them again (the detector's timing deck, the node at three holds,
the divider) would cost about 110 CPU-seconds at each simulated end. The drift bench of commit dd79b62
started its probes at zero error and gave each the node at V_lo.

The probe can be sensitive to small changes of its inputs. At ss_125C_1v71 with the temperature set to
−40 °C, at V_mid, the ratio read 1.006 with a node of 0.5150360 pF and 1.064 with 0.5150356 pF, the
deck being otherwise the same, 1.027 with the node 1 % larger and 1.042 with the start 0.1 ps later
(``FitDeck.pump_probe`` of ``benches/stage_loop.py`` on commit 0f8a8e6, outside signoff, schematic).
The same inputs give the same ratio to every digit, so this is the fitted deck's own numerical scatter
at that point, about ±3 % about its middle, not a change of the circuit.

The detector's design code (band scale 2, trim 4) stands for every code in the model bench. The gain
bench (``python3 benches/corner.py gain``) runs the model bench's tuning tables, blocks and bandwidth
sweep at slow transistors, −40 °C and 1.71 V, without the release deck, the cold start and the drift
cases. It then probes the charge gain of the band with the least fc and of the band with the greatest,
each at its own code and at the VCTRL where its sweep found that extreme, with the oscillator's share of
the node interpolated between the holds. The band with the greatest fc is probed once more at its own code
where its tuning slope is steepest on the sweep's grid, when that is another point, because the design
code's charge gain can move its greatest fc away from the slope's peak. The rows take the worst answer at
either end.

`benches/gain_probe.py` runs only the hold levels, the pump's DC currents and the three probes at one
corner, about four CPU-minutes, with the oscillator's share of the node given rather than measured, so
its ratios differ from the model bench's by a few percent. It can put other subcircuits in place of the
project's (`--cells`) and write the pump's inner nodes and switch currents (`--trace`).

Release and acquire
-------------------

The model bench's release deck (``benches/release.sp``) runs bias, hold, pump, filter and detector on
transistors from their disabled state through the logic's own steps: EN at 10 ns, the start step and the
search with its pair at V_mid (5.56 µs), the trim's V_lo and V_hi counts (2.9 µs each), release at V_mid
(3.5 µs) and acquire. PUMP_EN rises at the start of release and PFD_EN at acquire, when the hold lets go.
From 5 ns after acquire the reference (50 ps edges behind 50 Ω) and a divider edge with P0's rise
(250 ps ramps behind 50 Ω into the 25 fF route) cross half the supply together every cycle. The pump runs
at the design code from the bias block's own unit current.

VCTRL, the C1 node and the pump's vctrl_slow at acquire are the release levels that the cold start takes.
The kick is the C1 node's move over the first microsecond of acquire less the drift that the settled
pump gives the same edges, read over the next 200 ns and scaled to a microsecond. With open-loop
coincident edges the settled pump nets a few femtocoulombs a cycle, which a closed loop takes up as its
locked error. The deck runs at reltol 3e-4, because the default tolerance gets the sign of that charge
wrong. It takes about 170 CPU-seconds a corner, most of it in the 120 cycles of acquire.

.. list-table:: Release deck, schematic blocks, sign-off run of commit 169fd29
   :header-rows: 1

   * - Corner
     - VCTRL at acquire (V)
     - C1 node (V)
     - Drift (mV/µs)
     - Kick (mV)
   * - tt_27C_1v80
     - 0.8479
     - 0.8490
     - 28.5
     - −1.01
   * - ss_125C_1v71
     - 0.8049
     - 0.8094
     - 24.8
     - −1.05
   * - ff_m40C_1v89
     - 0.8904
     - 0.8905
     - 26.0
     - −0.86
   * - ff_125C_1v71
     - 0.8027
     - 0.8073
     - 16.2
     - −0.53
   * - ss_m40C_1v89
     - 0.8916
     - 0.8918
     - 41.6
     - −1.43

``make release CORNER=...`` runs the deck alone with the pump enabled at acquire, as the sequencer once
did (``TIMING=new`` for the present timing). At tt the C1 node then falls 129 mV in the first
microsecond, a kick of −146 mV, and VCTRL is pulled to about 0.3 V. The kick reads −140 mV at ff_125C_1v71
and −18.5 mV at ss_m40C_1v89 (schematic blocks with the kit flip-flops of the earlier detector, commit
b2df7b2, run once outside CI; not run again on the edge latches).

Transistor runs and the held tank's creep
-----------------------------------------

After each start the held tank's frequency creeps by a few kHz a nanosecond while its tail and amplitude
loop settle, about 100 kHz over the hundred nanoseconds of the ten transistor cycles at tt. The model
takes the tank's extra cycles over the held frequency, counted from the first comparison, as a reference
shift (``held_creep_ps`` is the shift at the last cycle).

The creep and the search for the held VCTRL run on ``benches/osc_creep.sp``, the loop deck without its
counter, detector and pump, which do not reach the held tank. It runs about five times as fast. In the
loop bench at tt_27C_1v80 it held the tank 26 kHz above the loop deck at the same VCTRL and gave a creep of
3.31 ps at the tenth cycle against the loop deck's own 3.53 ps (schematic). Short runs of it bring the
frequency within 25 kHz of the target, then pre-runs of the loop deck (47 ns) confirm it within 50 kHz and
give P0's first edge after the hold, and one run of it as long as the ten-cycle run, at the final VCTRL,
records the creep.

The model of a transistor run takes nothing from the run it is compared with
(``corner.transistor_model``). Its start state, the mean VCTRL and C1 node over the cycle before the first
comparison, and its held frequency come from the last pre-run, which is the same deck at the same VCTRL
until the detector is enabled. The bench checks that P0's first edge in the run lies within 1 ps of the
pre-run's (0.02 to 0.13 ps at the five corners in the runs below). The reference edges are the programmed
ones, and the first error is the first of them, less the pre-run's P0 edge, plus the reference delay of
the fitted deck's probe. The locked error is that probe's, and the creep is the held oscillator's at the
programmed edges. The run itself gives only the errors that are compared and the count, correction and
power rows. A test runs ``LoopDeck.ten_cycles`` on synthetic waves whose P0, tank, VCTRL and C1 node after
the detector's enable differ, and the model's errors do not change.

The figures below are from ``signoff sim signoff/giatank.toml loop --corner NAME`` on commit dbe2acc
(extracted core). ``first_error_transistor_ps`` is the transistor run's first error less the fitted
locked error, and the model starts from 20 ps plus the reference delay. The last row is the ten-cycle
figure of ``doc/attempts/step_response_8.rst``, whose model took the skew from the compared run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
     - ff_125C_1v71
     - ss_m40C_1v89
   * - ``locked_error_ps`` (fitted deck)
     - 10.07
     - 18.90
     - 5.04
     - 13.39
     - 12.27
   * - ``reference_delay_ps``
     - 1.25
     - 1.20
     - 1.36
     - 1.27
     - 1.18
   * - ``first_error_transistor_ps``
     - 21.29
     - 21.24
     - 21.41
     - 21.33
     - 21.07
   * - ``step_error_fit_pct``
     - 4.2
     - 5.4
     - 2.1
     - 9.2
     - 5.2
   * - ``step_error_transistor_pct``
     - 10.8
     - 8.5
     - 12.5
     - 6.3
     - 16.1
   * - ``step_error_transistor_pct``, skew from the compared run (c2b425c)
     - 6.7
     - 7.2
     - 11.6
     - 3.8
     - 13.9

Over the first five cycles the model removes the error 0.25 to 0.6 ps a cycle faster than the
transistors. The difference is largest at or just after the step's reversal, 1.3 to 2.5 ps, except at
ss_m40C_1v89, where it reaches 3.2 ps and stays near 3 ps to the end.

Oscillator phase noise
----------------------

``benches/stage_oscnoise.py`` gives the free-running oscillator's phase noise at one band and control
voltage, source by source, on the offset grid of the model's jitter integration. It is an estimate from
device noise: ngspice has no periodic noise analysis and its devices are silent in transient, so the
tank's sensitivity and the devices' noise are simulated apart and combined here. The model and jitter
benches run it at tt only, at their calibrated band and lock voltage. The figures below are from the schematic.

The impulse sensitivity comes from ``benches/osc_isf.sp``, the tuning deck with its core, coil, bias
block, buffers and divide-by-2, VCTRL held through 1 kOhm and C2, and trap at 200 steps a cycle (2 ps).
A reference run without kicks is followed by two runs with 20 triangular kicks of +10 fC and −10 fC into
TP, each 10 ps wide. The first kick falls after 7 ns, when the tank has settled, and the kicks are 5
cycles apart so that the amplitude recovers, each 1/20 of a cycle later in phase than the last so that the
train covers one cycle. A kick's phase step is the kicked run's phase against the reference, from
differential zero crossings, averaged over the two crossings before the next kick, less the same before
the kick. h(phase) in rad/C is the odd part of the two runs' steps divided by the charge. The even part
measures nonlinearity and the numerical error that both kicked runs share. A kick is about 0.5 % of the
1.8 pC that a tank node swings. The sensitivity to a kick into TN is taken as that into TP half a cycle
later, which assumes a symmetric tank.

The device noise comes from ``benches/osc_noise.sp``, the core and coil frozen at 20 instants of one
reference cycle, at the kick phases. TP and TN are held by voltage sources at their instantaneous levels,
and every inner net of the core is held at its level through a 1 MH inductor, so that the operating point
is the instant's while the small-signal network around the net stays free. The core's inputs sit at their
cycle means on ideal sources. The output of .noise is the instantaneous frequency noise
h_TP·i(V_TP) + h_TN·i(V_TN), formed by two noiseless CCVSs whose gains are set for each instant. Each
device's contribution is then its frequency-noise density at that instant, and a device that injects into
both nodes adds with the right correlation. At each instant the deck runs:

- .noise at the carrier frequency, for the white part,
- .noise from 5 kHz to 158 MHz, for flicker,
- an AC run for each pair and tail transistor, with a unit current across it at 100 kHz, for the sign of
  its transfer.

White noise is the mean over the instants of each device's squared density, which is the
cyclostationary result for a source modulated over the cycle. Flicker is taken as one slow noise current a
device, scaled at each instant by its density there. Pair and tail transistors add it coherently,
|mean(sign · density)|², which is the part that the cycle's mean sensitivity passes. Every other device
adds its mean square, an upper bound on that part.

The tail mirror's gate and the amplitude loop (nets gate_tail, gate_ref, gate_sw, peak_hold, peak, rest
and cmp_tail) are held still in the frozen runs. With TP and TN held the amplitude loop is open, and its
peak node, refreshed at each peak, floats between peaks, so frozen instants would give it an unbounded
gain. These nets count as slow nodes instead, as the bias block's outputs do. The phase noise of a slow
node is (df/dV)² S_v / f². Its df/dV comes from 14 short tuning runs (50 steps a cycle, 16 ns, frequency
counted from 8 ns) in which VB_TEMP, VB_VAR0 to VB_VAR2, NBIAS, gate_tail and rest are each held at their
cycle means by a source, and one at a time is moved by ±10 mV. S_v of the bias block's outputs comes from
.noise of ``benches/bias.sp`` as the bias bench has it. S_v of gate_tail comes from the frozen deck at the
cycle's mean levels with gate_tail and gate_ref free. The amplitude loop's noise at its output (gate_sw) is
referred to its reference (rest) through the gain between the two, since the loop sets the amplitude from
the difference of its peak and rest.

Devices are grouped by kind and terminal nets, never by instance name, so that the grouping holds for the
extracted core, whose nets keep the schematic's names.

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
   * - ``pair``
     - transistors whose gate is TP or TN and whose drain or source is the other tank node
   * - ``varactor_bias``
     - devices on a varp, varn or tcomp net: the varactors' bias feeds and the varactors
   * - ``switches``
     - devices on a bank, bank_off or pull net: the bank switches and their bias
   * - ``tail``
     - devices on tail, tail_var, gate_tail or gate_ref, and the tail mirror's gate as a slow node
   * - ``coil``
     - the coil's series resistance
   * - ``other_core``
     - the rest of the core, and the amplitude loop's reference as a slow node
   * - ``vb_temp``, ``vb_var0`` to ``vb_var2``, ``nbias``
     - the bias block's outputs as slow nodes

The estimate rests on these approximations:

- Each instant is quasi-static. The white transfer is taken at the carrier, where the sensitivity's
  fundamental picks up its noise. The tail's sensitivity has even harmonics only, so for it the carrier's
  transfer stands in for those at DC and twice the carrier.
- A slow node's df/dV is static and applies at every offset. Above a node's own filter or loop corner this
  is an upper bound (about 1.5 MHz for the tail mirror's gate, about 1 MHz for the varactor feeds). The
  amplitude loop's bandwidth was not measured.
- The bias block's noise is that of the bias deck, whose core is off.
- The buffers' noise that reaches the tank through their input capacitance is left out.
- h is read four cycles after each kick, so any slower response, such as the amplitude loop's, is not in
  it.

At tt_27C_1v80, band 8 at VCTRL = 0.85 V (2.3719 GHz, 0.81 V differential peak), the kicks' even part is
1.0 % of the odd part and h has an rms of 207 Grad/C and a mean of 0.14 Grad/C. L(1 MHz) is −108.8 dBc/Hz
against the plan's budget of −112 dBc/Hz.

.. list-table::
   :header-rows: 1

   * - Source
     - L(1 MHz) (dBc/Hz)
     - df/dV (MHz/V)
   * - ``other_core`` (amplitude loop's reference)
     - −111.3
     - 10.0
   * - ``nbias``
     - −115.2
     - 19.5
   * - ``vb_temp``
     - −118.3
     - 93.4
   * - ``tail`` (with the mirror's gate)
     - −121.9
     - 32.2
   * - ``vb_var2``
     - −124.4
     - −90.2
   * - ``pair``
     - −127.5
     -
   * - ``coil``
     - −129.5
     -
   * - ``vb_var0``
     - −138.4
     - −6.1
   * - ``varactor_bias``
     - −142.4
     -
   * - ``switches``
     - −143.7
     -
   * - ``vb_var1``
     - −146.1
     - −6.2

The white frequency noise in (rad/s)²/Hz is 14.1 for the pair, 14.8 for the tail, 8.8 for the coil, 0.45
for the varactor feeds and 0.33 for the switches. About two thirds of the amplitude loop's noise at 1.6 MHz
is the flicker of its offset sink (xmpeaksink, 0.42 µm by 0.5 µm), which sets the regulated amplitude
through the 68 kOhm offset resistor, and a fifth that of its comparator. The runs took 138 CPU-seconds
(three ISF runs of 29 to 31 s, the df/dV runs 45 s, the frozen deck 1.3 s and the bias deck's noise
1.1 s).

Reference spur
--------------

``benches/spur.py`` is the spur bench. It closes the detector, the pump, the filter, the hold and the
bias block on transistors around the oscillator and divider fitted to their benches at the corner, in
the fitted deck of the loop bench (``benches/loop_fit.sp``), and reads the reference tone on VCTRL in
lock. The spur rows are judged at ss_125C_1v71 on eight mismatch samples, and each sample is a bench run
of its own that simulates everything again.

.. list-table::
   :header-rows: 1

   * - Part
     - In the spur run
     - Taken from
   * - detector, pump, filter, hold, bias
     - transistors
     - the corner's netlist
   * - oscillator
     - the cubic f(VCTRL) through the chosen band's five points, and its capacitance on VCTRL
     - tuning points and the node capacitance at the fitted lock
   * - divider
     - one period of P0 at every 24th oscillator cycle
     - the divider deck, run to 15 ns
   * - reference
     - PWL source with 50 ps edges through 50 Ohm
     - the bench

The band comes from the logic's binary search at V_mid. The chosen band is then run at the hold
block's V_lo and V_hi, whose counts give the trim code by the logic's rule, and 0.1 V either side of
V_mid. With the search's own V_mid point these five points give the lock voltage and the local Kvco on
a not-a-knot spline, as the loop model takes them. The node capacitance is measured at the fitted lock
over one reference period (10 ns after 10 ns of start), because the tone sees the node within the
period. At ss_125C_1v71 it reads 0.583 pF, against 0.603 pF over the loop bench's 50 ns window. The
divider deck runs to 15 ns, which holds the whole period that ends a quarter period after P0's second
edge. P0's first edge from the legal start rises within 0.03 ps of the later edges.
``pump_mismatch_pct`` is the largest difference of the chosen code's UP and DN currents over 0.35 to
1.35 V, from the pump deck.

The loop is started at its locked error, since it settles to it only over hundreds of nanoseconds.
An open-loop probe holds VCTRL at the fitted lock and sets the reference −80, −40, 0, 40 and 80 ps from
the feedback edge for two cycles each, and the pump's charge in the second cycle of each is read. The
error at which that charge crosses zero, on the quadratic through the bracketing pair and the nearer of
their neighbours, is where the closed-loop run places its reference. The closed loop runs two cycles
and is read over the next eight. Its error then stays within 0.05 ps at the nominal point and within
0.8 ps in every sample, and it lies within 1 ps of the probe's.

The tone is the Fourier coefficient of VCTRL at 100 MHz over those eight whole reference cycles. The
wave is taken as straight between the simulator's samples and integrated exactly on each piece. A
straight drift, from the means of the first and last cycles, is removed, and neither the offset nor any
harmonic of the reference reaches the coefficient. The loop counts as settled when the tone over the
first four cycles and over the last four agree within 10 % or within 0.1 mV. The probe leaves the loop
up to 1 ps from its own lock, and the charge of that approach puts up to about 0.1 mV on the tone, so
the two halves can differ by that much while the loop is locked. A loop 20 ps from its lock carries a
tone of more than 1 mV that changes from cycle to cycle. ``vctrl_tone_mv`` is the peak amplitude A of
the tone. The oscillator's phase is then modulated with an index of Kvco·A / fref, and each sideband
stands at half that index, so ``spur_dbc = 20 log10(Kvco A / (2 fref))``. A row of −40 dBc allows
35 mV of tone at 57.6 MHz/V. ``pfd_reset_ps`` is the mean of the UP and DN steering windows in lock,
each taken from the switch edges as the pump bench takes them.

The same run reads the pump's two sides in lock from its own devices, over the eight read cycles. The
drain currents of the output switches (``xupon`` and ``xdnon`` in the pump) are saved from inside the
pump as device vectors, which leaves the run itself unchanged. Each switch's charge per cycle is its
drain current over the cycle, and a side's current is that charge over its own steering window.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``locked_error_ps``, ``locked_error_abs_ps``
     - mean reference edge less feedback edge over the read cycles, and its size
   * - ``lock_up_width_ps``, ``lock_dn_width_ps``
     - steering windows, from UP's rise to UPB's rise and from DNB's fall to DN's fall
   * - ``lock_up_charge_fc``, ``lock_dn_charge_fc``
     - charge through each output switch in one cycle
   * - ``lock_up_current_ua``, ``lock_dn_current_ua``
     - each side's charge over its own window
   * - ``lock_current_mismatch_pct``, ``lock_current_mismatch_abs_pct``
     - UP current less DN current over their mean, and its size
   * - ``pfd_path_skew_ps``
     - UP opening less DN opening less the locked error: the UP path's delay from its input edge to its
       switch less the DN path's

In lock the two charges agree, so the locked error is the negative of the path skew, plus the
difference of the two windows' ends (about 4 ps), less the window difference that balances the
currents. The current in lock differs from the DC current of the pump deck. At the nominal point the UP
side carries 3.4 % more than DN through the pulse (0.25 % in DC), which the UP switch's opening 9.9 ps
after DN's with equal edges (pump bench) balances.

Under mismatch every deck of a sample draws its own devices, so the tuning points, the node and
``pump_mismatch_pct`` come from other devices than the spur run's pump and detector. The probe and the
closed-loop run share their netlist and therefore their draws. The detector precedes the pump in the
deck, so a change of the detector's device count gives the pump other draws. Under mismatch the locked
error follows the path skew and the current in lock. With the kit flip-flops of the earlier detector
the skew spread over −48 to +49 ps and the samples locked at −39.4 to +57.3 ps. With the edge latches
the skew is −15.0 to −7.5 ps, so every sample locks late (the detector's response to the bench's 50 ps
reference against P0's slower edge), and the current mismatch in lock of −1.1 to +5.3 % spreads the
samples over +7.3 to +26.9 ps. That spread comes mostly from the pump's replica source
(``doc/failures.rst``, locked error under mismatch).

Figures of the bench at ss_125C_1v71, commit a090432, the nominal run on the schematic as
``python3 benches/spur.py --corner ss_125C_1v71`` and the samples on the extracted core as
``signoff sim -j 3 signoff/giatank.toml spur --corner ss_125C_1v71``:

.. list-table::
   :header-rows: 1

   * - Run
     - Band, trim
     - Locked error (ps)
     - Path skew (ps)
     - UP, DN window (ps)
     - UP, DN current (uA)
     - Mismatch in lock (%)
     - Pump deck (%)
     - Tone (mV)
     - Spur (dBc)
   * - nominal
     - 7, 2
     - 20.20
     - −15.29
     - 253.4, 262.6
     - 592.3, 572.6
     - 3.38
     - 0.25
     - 0.0463
     - −96.6
   * - sample 1
     - 3, 6
     - 16.72
     - −8.75
     - 253.6, 258.4
     - 638.2, 625.4
     - 2.02
     - 0.74
     - 0.0723
     - −92.3
   * - sample 2
     - 3, 5
     - 14.39
     - −9.37
     - 258.6, 256.7
     - 620.6, 624.2
     - −0.58
     - 1.74
     - 0.0884
     - −90.5
   * - sample 3
     - 3, 6
     - 7.28
     - −7.50
     - 259.8, 256.6
     - 642.0, 649.3
     - −1.12
     - 0.69
     - 0.0328
     - −99.4
   * - sample 4
     - 3, 6
     - 23.87
     - −9.11
     - 253.3, 262.4
     - 685.9, 661.0
     - 3.68
     - 1.91
     - 0.1062
     - −89.1
   * - sample 5
     - 2, 5
     - 14.68
     - −14.95
     - 254.3, 257.6
     - 624.6, 617.4
     - 1.17
     - 0.44
     - 0.0319
     - −100.0
   * - sample 6
     - 3, 5
     - 20.80
     - −10.22
     - 253.7, 260.2
     - 609.9, 594.3
     - 2.58
     - 2.88
     - 0.0805
     - −91.4
   * - sample 7
     - 3, 5
     - 26.88
     - −9.63
     - 251.0, 264.2
     - 662.8, 628.6
     - 5.30
     - 0.86
     - 0.0903
     - −90.5
   * - sample 8
     - 2, 5
     - 17.99
     - −12.38
     - 255.2, 262.1
     - 596.4, 581.5
     - 2.53
     - 1.97
     - 0.0302
     - −100.3

Every sample is band 2 or 3 with trim 5 or 6, and none saturates the trim. The nominal run on the
schematic core lands in band 7. The worst sample lies 49 dB under the row. The nominal run took 79
CPU-seconds and a sample 74 to 85 with two others beside it. The same samples took 86 to 112 CPU-seconds on
the kit flip-flops (commit 496b781, the same command), and the two fitted runs account for most of
the difference.

Drift over temperature
----------------------

At the corner's process and supply, bands 0, 7 and 15 are calibrated at −40 °C with the target half a
band step either side of the band's V_mid frequency, then run at 125 °C with the band and trim code chosen
cold, and the reverse. The lock voltage is where the running temperature's tuning curve, the model's
spline through the points, reaches the target. The model then takes fc and phase margin there, with the
running temperature's pump, filter and local slope. The model bench runs these cases after its own
figures and prints the lock's largest distance from V_mid as ``drift_offset_v`` (at most 0.45 V is
asked), the least and greatest fc as ``drift_bw_min_mhz`` and ``drift_bw_max_mhz``, and the least margin
as ``drift_pm_min_deg``. ``benches/drift.py`` alone runs the same cases with both temperatures
simulated.

Four of the five corners sit at −40 °C or 125 °C. There the drift cases read that temperature from the
model bench's own runs: the held levels and the filter, the tuning tables of bands 0, 7 and 15 and their
neighbours at the model's levels, the pump at the chosen codes from the model's sweep of every code, the
unit current, the node capacitance at the three holds, P0's wave, the detector's static offset and the
three charge gain ratios. They simulate the other temperature, and at both temperatures the levels beside
each lock. At tt_27C_1v80 both temperatures are simulated, since none of the model's runs is at either.
A simulated end runs its holds, its tuning points, the unit current, the pump at the chosen codes and
the three charge-gain probes, and takes the node, the static offset and P0's wave from the model bench.

A simulated temperature runs only the points that the figures read. Each band runs at the three held
levels, which is all that calibration counts, and its neighbour at V_mid gives the band step. The table
places each lock within about 7 mV at tt, and levels are then added 0.04 V either side of it, so the lock
and its slope come from points 0.08 V apart. A level of the table within 0.04 V of such a level stands in
for it. The pump is swept only at the codes that calibration chose and at the detector's design code, the
held levels come from an operating point of the hold and the filter from its admittance. The model adds
the largest node capacitance of the three holds to C2, as the model bench does, which is V_lo's at both
temperatures.

The comparison below is of the first form of the merged bench (commit 0f8a8e6), which still ran the
timing deck and the node at the simulated end. The drift bench of commit dd79b62 and the model bench of
commit 0f8a8e6 were each run alone with
``signoff sim signoff/giatank.toml BENCH --corner NAME`` (BENCH ``drift`` or ``model``), schematic, at
most two runs at once on the machine. The figures are from the model on schematic benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80, dd79b62
     - tt_27C_1v80, 0f8a8e6
     - ss_125C_1v71, dd79b62
     - ss_125C_1v71, 0f8a8e6
     - ff_m40C_1v89, dd79b62
     - ff_m40C_1v89, 0f8a8e6
   * - lock offset (V)
     - 0.3306
     - 0.3306
     - 0.2909
     - 0.2902
     - 0.3124
     - 0.3118
   * - least fc (MHz)
     - 1.747
     - 1.753
     - 1.626
     - 1.675
     - 1.809
     - 1.838
   * - greatest fc (MHz)
     - 2.783
     - 2.777
     - 2.569
     - 2.600
     - 2.802
     - 2.759
   * - least margin (°)
     - 63.52
     - 63.60
     - 62.22
     - 62.39
     - 64.50
     - 64.62

At tt_27C_1v80 and ff_m40C_1v89 every figure moved by at most 1.6 %, and the margin by at most 0.12°.
At ss_125C_1v71 the least fc moved by 3.0 %, in the case of band 15 calibrated at 125 °C and run at
−40 °C, at 0.62 V. Its charge gain ratio at −40 °C and V_mid read 1.013 with the old probe and 1.064
with the new. That is inside the scatter of that probe shown under the charge gain of the pump, but more
than the 2 % by which the probes scatter elsewhere. Every row stays met at the three corners.

.. list-table::
   :header-rows: 1

   * - CPU-seconds, wall seconds
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - ``drift``, dd79b62
     - 468, 470
     - 425, 428
     - 441, 443
   * - ``model``, 0f8a8e6, the model's own runs
     - 480
     - 439
     - 545
   * - ``model``, 0f8a8e6, the drift cases
     - 612
     - 306
     - 313
   * - ``model``, 0f8a8e6, all
     - 1,092, 1,096
     - 745, 748
     - 858, 861

The model's own runs are the same decks as the whole model bench of commit dd79b62. At tt_27C_1v80 the
drift cases take 144 CPU-seconds more than the drift bench did, for the static offset and the node at all
three holds at both temperatures. At the other two corners the drift bench and the model's own runs
together took 864 and 986 CPU-seconds, against 745 and 858 now. In the clean-clone run of commit f287d96,
where a simulated end no longer runs the timing deck and the node, the model bench with its drift cases took
717 to 835 CPU-seconds at the four corners at an end of the range and 981 at tt_27C_1v80.

``make drift-vmid CORNER=...`` runs bands 0, 7 and 15 at V_mid alone at both temperatures and prints each
band's move of frequency and VB_TEMP at both ends, against the plan's 6 MHz at a fixed VCTRL. It takes
about 20 CPU-seconds a corner.

Without the probes the drift bench took 180 to 345 CPU-seconds a corner, the more with other runs sharing the
machine. A run of the same cases at tt_27C_1v80 on the model's seven levels, with every pump code, the
pump and hold transients and the node at all three levels, took 1,033. Against that run the twelve locks
differ by at most 5 mV, fc by −1.1 to +0.6 % and the margin by at most 0.05°, and the four figures moved
from 0.307 V, 1.744 MHz, 2.381 MHz and 65.23° to 0.309 V, 1.724 MHz, 2.386 MHz and 65.20°. A 25-level run
of the three bands at 125 °C puts the drift cases' slopes at the six hot locks within 1 % of the dense
curve's, against 0.7 % for the seven levels.

Loop phase noise and jitter
---------------------------

The model bench estimates the locked loop's random jitter at tt_27C_1v80 only, where the jitter row is
judged, after its own figures. The jitter bench (below) runs the same estimate on its own. It is an estimate from device noise: ngspice has no periodic noise
analysis, so each source's density is simulated at the bias points where it acts and carried to the
output through the linear loop. The loop is taken at the lock of the calibrated band and trim
(``pll.locked_state``), with the mean of the UP and DN currents times the pump's charge gain, Kvco from
the tuning spline's slope there, R1, C1 and C2 from the filter's admittance sweep, C2 plus the
oscillator's share of the node interpolated at the lock voltage, N = 24 and the detector's sampling lag
ωT/2 of the model's open loop. Every spectrum is single-sided, S_phi(f) in rad²/Hz with L(f) = S_phi/2.
The jitter is the root of S_phi integrated from 10 kHz to 50 MHz over 241 logarithmic points, each
interval as a power law, divided by 2π·f0 (``model/noise.py``).

.. list-table::
   :header-rows: 1

   * - Source
     - Enters as
     - To the output phase
   * - ``pair``, ``tail``, ``varactor_bias``, ``coil``, ``switches``, ``other_core``, ``vb_temp``,
       ``vb_var0`` to ``vb_var2``, ``nbias``
     - the free-running oscillator's phase noise (oscillator phase noise, above)
     - \|1 − H\|²
   * - ``pump``, ``iunit``
     - current into VCTRL, averaged over the reference cycle
     - \|(1 − H)·Z·2πKvco/s\|², (2πN/Icp)² in band
   * - ``r1``
     - 4kTR in series with R1
     - \|(1 − H)·C1/(C1 + C2)/(1 + sτ)·2πKvco/s\|²
   * - ``pfd``, ``buf_div``, ``div2``, ``div12``
     - time of the edge at the detector
     - (2π·fref)²·\|N·H\|²
   * - ``buf_out``
     - time of the output edge
     - (2π·f0)²

H is the closed loop from reference to divided phase and Z the filter's impedance at VCTRL.

``benches/pump_noise.sp`` holds VCTRL at the lock with the pump at the loop's code, both UP and DN on,
and IUNIT from the bias block (with the core's tail diode stand-in, as in the unit-current deck). The
current through the hold is read as a voltage for .noise (default solver, 1 kHz to 10 GHz). One summary
a point gives each device's share, and the bias block's devices form the ``iunit`` line. Because IUNIT
feeds both sides, its noise cancels but for the pump's mismatch. The steered current reaches VCTRL only
during the reset pulse (206 ps at tt in the pump bench of commit a090432, a duty d of 2.1 %), so the
bench multiplies the current by that window.
The mean density is then the sum over k of \|c_k\|² S(\|f − k·fref\|) with c_k = d·sinc(k·d), which passes
slow noise with d² and white noise with d. Above the sweep the density is taken as flat.

The buffers, dividers and detector have no DC point that stands for a switching edge (div2 and div12 are
dynamic flip-flops), so each node of their timed paths is measured at the bias of its own crossing.
``benches/edge_paths.sp`` runs both buffers on the tank-like source of the buffer deck at its nominal
0.6 V swing, with div2, div12, the counter's clock loads and the detector on P0, for 6.6 ns at a 4 ps
step. The ring starts in state 111111, a reference edge at 2 ns sets UP, and P0 rises at 5.8 ns, after
the coupling nodes have settled. Three paths are walked back from their last edge, each node taking its
last mid-supply crossing before the next node's: the output (x1p to CLKP of buf_out), the feedback
(x1p of buf_div through CK, div2's s2, s3 and Q, div12's clock, s3 and phase stages, to P0) and the
detector (FB through the input inverters, the edge latch's set stack and the output stage to DN). A second deck holds every recorded
node at its level at that crossing and the node itself at mid-supply, one node after another, and .noise
gives the current noise into the node while an operating point gives the current I that moves it. The
node reaches mid-supply t = (VDD/2)/slope after it starts to move, so a slow noise current i moves the
edge by t·i/I. White noise is independent from edge to edge and folds into the band, a variance of
(S/2)·t/I² each edge at the rate of the edge that matters: fref for the feedback and detector paths,
whose P0 edge samples them once a reference cycle, and f0 for buf_out. At every node the held current
agreed with the node's capacitance (from an AC reading of the held node) times the slope within 20 %.
The detector's reference side is taken as a copy of its feedback side, so ``pfd`` is twice the path.

The noise of a held level between edges is left out: there the node sits on a device in triode with no
current, which adds about kT/C (some 30 fs an edge at 10 fF, white) and no flicker. R1 carries no DC
current at lock, so its line is 4kTR at the corner's temperature alone.

The bench prints ``rj_ps`` (the row ``jitter``), ``jitter_<source>_ps`` for every source, each
source's share of the locked output's L(1 MHz) (``locked_pn_1mhz_<source>_dbc``), the free-running
oscillator's L(1 MHz) (``osc_pn_1mhz_dbc``), and the loop's L(f) at 100 kHz and 1 MHz
(``inband_pn_100khz_dbc``, ``inband_pn_1mhz_dbc``) with the highest between them (``inband_pn_dbc``, the
plan's −110 dBc/Hz). The loop that shapes the sources is printed as its lock voltage, Kvco, pump current
with the charge gain, and C2 with the oscillator's share (``noise_vctrl_v``, ``noise_kvco_mhz_per_v``,
``noise_icp_ma``, ``noise_c2_pf``). It writes every spectrum to ``phase_noise.json`` in the corner's run folder, which ``make noise-plot
NOISE_JSON=...`` draws as ``doc/phase_noise.png``. The pump and edge decks take about 20 CPU-seconds.

At tt_27C_1v80 (band 7, trim 5, lock at 0.894 V, fc 2.43 MHz with 65.9° of margin), the model bench of
commit eab1ad2 run with the oscillator phase-noise stage of commit 7de5b9f gave the figures below
(schematic). Its whole run took 1,331 CPU-seconds, of which the pump and edge decks took 18 and the
oscillator's stage 152.

.. list-table::
   :header-rows: 1

   * - Group
     - Sources
     - rms jitter (ps)
     - Plan's share (ps)
   * - oscillator core
     - ``other_core`` 0.189, ``tail`` 0.058, ``pair`` 0.036, ``coil`` 0.029, the rest under 0.01
     - 0.204
     - 0.25
   * - bias nodes
     - ``nbias`` 0.129, ``vb_temp`` 0.094, ``vb_var2`` 0.045, ``iunit`` 0.005, the rest under 0.01
     - 0.166
     - 0.3
   * - pump and detector
     - ``pump`` 0.115, ``pfd`` 0.098
     - 0.151
     - 0.6
   * - R1
     - ``r1`` 0.036
     - 0.036
     - 0.3
   * - dividers and buffers
     - ``div12`` 0.063, ``div2`` 0.035, ``buf_div`` 0.034, ``buf_out`` 0.030
     - 0.085
     - 0.4
   * - all
     -
     - 0.317
     - 0.87

The loop's L(f) is −114.1 dBc/Hz at 100 kHz and −114.9 dBc/Hz at 1 MHz, at most −113.4 dBc/Hz
between them.

Jitter bench
------------

The ``jitter`` bench (``python3 benches/corner.py jitter``) runs the jitter estimate alone, so that a
circuit fault aimed at jitter reruns this bench and not the whole model bench. Its row
``jitter_estimate`` holds ``jitter.rj_ps`` to the specification's 1.5 ps at tt_27C_1v80. The model bench
keeps its own estimate at tt, because the specification's jitter row reads ``model.rj_ps``. Both call the
same code from the loop at its lock onward.

The bench finds its band and trim as the loop bench does. It runs the divider deck, the unit current, the
holds and filter at DC, V_mid of the bands that the logic's binary search asks for, the model's levels in
the chosen band, the pump at that code and at the detector's design code, and the detector deck. The lock
voltage is where the chosen band's table reaches 2.400 GHz, which depends on the tuning table alone. Two
figures that the model bench interpolates between its three holds are measured at the lock instead:

- the oscillator's share of the VCTRL node, in the chosen band (the model bench takes band 8),
- the pump's charge gain at the design code, from one open-loop probe of the fitted deck.

Then the oscillator's ISF and noise runs and the pump and edge decks run as in the model bench.

At tt_27C_1v80 both benches were run on commit 3a28bd4 (extracted core, the other blocks schematic). They
calibrate to the same band and trim and lock at the same voltage, and the free-running oscillator's
phase noise is the same. The jitter bench's loop is 1.8 % lower in pump current, because the charge gain
drops sooner below V_mid than the model bench's straight line between its holds, and 3.4 % higher in C2,
because the oscillator's share of the node is larger in band 6 at the lock than the line through band 8's
values at V_lo and V_mid. Its narrower loop leaves a little more of the oscillator and pump noise, and
``rj_ps`` reads 1.3 % higher.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``model``
     - ``jitter``
   * - band, trim
     - 6, 3
     - 6, 3
   * - lock voltage (V)
     - 0.7932
     - 0.7932
   * - Kvco at the lock (MHz/V)
     - 53.45
     - 53.45
   * - charge gain at the lock
     - 0.878 (between the holds)
     - 0.862 (measured)
   * - oscillator's share of VCTRL (pF)
     - 0.868 (band 8, between the holds)
     - 0.950 (band 6, measured)
   * - pump current with charge gain (mA)
     - 0.714
     - 0.701
   * - C2 with the oscillator's share (pF)
     - 2.375
     - 2.457
   * - ``rj_ps``
     - 0.3030
     - 0.3069
   * - ``jitter_other_core_ps``, ``jitter_nbias_ps``, ``jitter_pump_ps``
     - 0.161, 0.137, 0.131
     - 0.163, 0.139, 0.132
   * - ``osc_pn_1mhz_dbc``
     - −110.46
     - −110.46
   * - ``inband_pn_dbc``
     - −113.20
     - −113.03

The jitter bench's decks took 359 CPU-seconds and the bench 6.1 minutes of wall time. A second run of the
same code beside two model benches gave the same figures in 402 CPU-seconds and 6.8 minutes. Of the 359
CPU-seconds the oscillator's ISF and noise runs took 176, the pump probe at the lock 46, the detector deck
40, the node capacitance at the lock 31, the search points and the chosen band's table 27, the divider
deck 20, the pump and edge noise decks 15, and the unit current, holds and pump sweeps 5. The model bench
at tt took 1,499 CPU-seconds and 26.5 minutes in the same session, so a fault aimed at
``jitter_estimate`` costs about a quarter of one aimed at the model's jitter row. Every sign-off run pays
the jitter bench on top of the model bench, whose own estimate stays.

Logic bench
-----------

The logic bench (``benches/logic_bench.py``, ``make logic``) closes the RTL around the loop model in
cocotb on Icarus. ``benches/logic/logic_top.sv`` holds ``giatank_logic`` and the phase source, whose
period the plant sets so that the logic's own monitor counts the plant's frequency. The plant
(``model/plant.py``) runs the same edge-by-edge loop as ``pll.simulate``, one reference cycle at a time.
With HOLD high, VCTRL follows the selected tap with a first-order settling that reaches 1 % in the case's
``hold_settle_s``, and the C1 node follows through R1. With the pump on, detector, pump, filter and
oscillator run exactly as in ``pll.simulate``. LOCKWIN is high after a cycle whose phase error exceeded
the case's ``lockwin_s``, or in which no detector pulse closed. At release the cold start takes the
case's release levels, from the release deck's transistor run. PUMP_EN high with the detector off moves
no charge in the plant, as in the circuit, where both currents run to dump.

The driver wakes at the falling edge of REF, brings the plant to that cycle's reference edge under the
controls it last saw, and steps one cycle under the present ones. While the hold has settled and the
detector is off, it sleeps until an output changes and then takes the skipped cycles in one step. The
bench takes its parameters from ``tests/cases/logic_CORNER.json``, one file for each corner, written by the
model bench. Each file is read and checked before anything runs, and a missing or garbled one stops the
bench.

.. list-table::
   :header-rows: 1

   * - Case
     - Corners
     - Passes when
   * - cold start
     - every case file
     - LOCK with CAL_FAIL low; band, dN, trim code, search trials and COUNT agree with the plant
       (below); the cold start time is printed
   * - band sweep (R1)
     - every case file
     - the bank is moved so that 2.400 GHz lies 1, 3 and 5 MHz either side of each of the 15 boundaries
       between neighbouring bands at V_mid; every point locks with CAL_FAIL low, in a band no more than
       two 128-cycle counts (3.125 MHz) further from the goal than the nearest
   * - trim ends (R3)
     - tt
     - TARGET 20 gives code 0 and TARGET 200 code 7, each with STATUS.TRIM_SAT
   * - count error (R3)
     - tt
     - with the V_hi count read two low, the code is the model's rule for the logic's own dN, and the
       open-loop bandwidth with it is 1.5 to 3 MHz from V_lo to V_hi
   * - out of reach
     - tt
     - the bank 400 MHz above or below the goal ends in CAL_FAIL, PUMP_EN and PFD_EN low and VCTRL held at
       V_mid; RECAL then clears CAL_FAIL and restarts the band search
   * - drift (R8)
     - tt
     - after lock, the tank falls 10 MHz over 50 µs and its tuning is held at the VCTRL of that moment
       until the hold next takes VCTRL; LOCK falls before the divider has slipped two reference periods,
       and the logic calibrates and locks again
   * - never acquires (R8)
     - tt
     - a pump without charge and a 20 µA leak to ground end in CAL_FAIL after exactly one retry
   * - band table (R9)
     - every case file
     - every TABLE entry within one count of the plant's V_mid frequency over 256 cycles, then LOCK once
       TEST is cleared
   * - release (R11)
     - tt
     - the C1 node within 5 mV of VCTRL when the detector starts (5 mV moves the tank by about 0.3 MHz,
       less than a count of the trim's 256-cycle window), and PUMP_EN high with PFD_EN low under the hold
       through release
   * - registers, manual, RECAL, reset
     - tt
     - reset values, writes, read-only bits and unlisted addresses; manual band and trim without search or
       trim; RECAL and RUN from lock; a reset during the trim, then LOCK

The checks against the plant allow for the monitor's reading of a window, which lies within one count of
f·W·T/2. dN is two readings, so it may lie up to two counts from the plant's value. A band search trial
is checked only where the 32-cycle count leaves no doubt of its direction.

``failures`` counts the cases that fail, ``cal_fail_flag`` is 1 when both out-of-reach cases end as
above, and ``unknown_outputs`` comes from the Icarus reset test (``benches/logic_reset.py``). A case that
could not run counts as a failure, and the bench then exits non-zero.

The cold start as the model bench runs it is ``benches.logic.coldstart.cold_start``. It measures from the
reference edge that samples EN to the first cycle after which the phase error stays under 20 ps, in a run
that goes at least 100 cycles past it, and it raises when the run cannot decide.

The case files are generated by ``benches/logic_cases.py`` from model-bench runs (schematic) at
tt_27C_1v80, ff_125C_1v71 and ss_m40C_1v89, each saying so in its ``generated_by`` field. On them the
bench of commit de5d3ac (``python3 benches/logic_bench.py --dir DIR``) passed all 63 cases in 108
CPU-seconds, 22 ms of CPU for each simulated microsecond.

.. list-table::
   :header-rows: 1

   * - Case
     - tt_27C_1v80
     - ff_125C_1v71
     - ss_m40C_1v89
   * - cold start: time, band, trim
     - 17.14 µs, 7, 5
     - 17.55 µs, 3, 7
     - 16.67 µs, 12, 0
   * - C1 node less VCTRL at pump turn-on
     - 0.9 mV
     - 4.0 mV
     - 0.1 mV
   * - band sweep, 90 points each
     - all nearest, all locked
     - all nearest, all locked
     - all nearest, all locked
   * - band table, worst entry
     - 0.66 count
     - 0.73 count
     - 0.85 count

In the drift case LOCK fell 3.56 µs after the drift began, with the divider 0.18 of a reference period
behind, and the logic had calibrated and locked again 18.2 µs later. With the V_hi count read two low
the trim took code 5 for ΔN 47, and the model's open-loop bandwidth with it spans 1.84 to 2.60 MHz over
V_lo to V_hi. The planted search fault (``tests/faults/search_last_two.patch``) raised the failures from
0 to 34 on the earlier synthetic case files, and the out-of-reach case above the bank then ended
without CAL_FAIL.

Frequency monitor and band table
--------------------------------

``benches/stage_monitor.py`` runs the logic's own RTL in Icarus through cocotb, with P0 to P11 from
``benches/logic/phase_source.sv``. Each phase is delayed by its skew from even spacing, taken from the
divider deck at 2.400 GHz with the detector on P0 and every phase's counter pin and route
(``benches/div.sp``, the same run as the divider figures of the model bench). The skews are applied as
fixed delays at every frequency.

Each band is run at V_mid through the hold block's own mid tap (``benches/osc_hold.sp``) for 10 ns and
counted from 4.5 ns, as a tuning point is. Against the same deck run for 25 ns and counted from 15 ns,
bands 0, 8 and 15 at tt_27C_1v80 read 0.01 to 0.06 MHz lower.

The monitor alone (``benches/logic/monitor_top.sv``) reads one 32-cycle window at each band's frequency,
at 2.400 GHz and at 14 grid frequencies from 2.075 to 2.745 GHz, 8.25 counts apart so that the grid falls
at four fractions of a count. Every frequency is read at 16 start phases. REF is stopped after each window
and started again at a fixed delay after P0's edge, the delays stepping through P0's period by the golden
ratio, and eight cycles pass before the window opens. ``error_mhz`` is the largest
\|count × 6.25 MHz − f\| over every reading. The bench also checks that done comes the same number of
cycles after start in every window.

For the band table the whole ``giatank_logic`` (``benches/logic/logic_top.sv``) is started in test mode
(CTRL written to RUN and TEST, then EN raised) around a plant that runs the phase source at the V_mid
frequency of the band on BAND while OSC_EN, HOLD and SEL = 00 are asserted, and stops it while OSC_EN is
low. The oscillator on with any other hold setting ends the run as a failure, since the plant knows V_mid
alone. Once STATUS.TABLE_DONE is set, the 16 entries are read through TABLE_INDEX and TABLE_DATA, and
``table_error_mhz`` is the largest \|TABLE[k] × 2 fref / 256 − f_k\| against the bench's own points.

Mismatch acts on the divider alone, so a mismatch sample runs only the divider deck and reads 2.400 GHz
and the grid, which spans every corner's band range. A sample is recognised by SIGNOFF_SEED together with
MC_MM_SWITCH = 1 in the corner's header, and the bench stops if the two disagree. It prints no
``table_error_mhz``, which signoff accepts since band_table has no samples. Because the error is
quantised and can repeat from sample to sample, every run also prints ``phase_skew_max_ps``, the largest
skew from even spacing against P0.

Figures of ``signoff sim -j 2 signoff/giatank.toml monitor --corner NAME`` on the schematic of commit
19dd407 (each range is over the eight mismatch samples):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - ``error_mhz``
     - 6.25
     - 6.15
     - 6.10
   * - ``error_mhz``, samples
     - 4.69 to 6.25
     - 4.69 to 6.25
     - 4.69 to 6.25
   * - ``table_error_mhz``
     - 0.68
     - 0.68
     - 0.58
   * - ``phase_skew_max_ps``
     - 39.4
     - 45.9
     - 34.8
   * - ``phase_skew_max_ps``, samples
     - 36.0 to 58.9
     - 43.8 to 69.7
     - 32.2 to 49.3
   * - CPU-seconds, nominal run
     - 78
     - 76
     - 87
   * - CPU-seconds, one sample
     - 22 to 26
     - 21 to 27
     - 24 to 28

Of a nominal run the divider deck takes about 22 CPU-seconds, the 16 band points 50 to 60 and Icarus 5.
A sample takes the divider deck and 2 to 3 CPU-seconds of Icarus. The 17 frequencies read less than one
count from their own frequency at all three corners. The grid's whole counts read one count either way at
a few start phases (2.28125 GHz in 15 of the 288 readings of the ss_125C_1v71 and ff_m40C_1v89 runs,
2.4875 GHz in one). With even phases a window a whole number of edge spacings long always holds that
number of edges, while a skewed edge can fall just inside or just outside either end.
