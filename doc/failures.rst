Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that the design now carries.

Oscillator and bias
-------------------

Tank at 4.4 to 6.4 GHz
   Only the bank had been sized, so the tank lacked most of its capacitance. A fixed MIM capacitor of
   1.58 pF differential brought the bands to 2.19 to 2.65 GHz.

Coil at 1.2 nH
   The coupled halves of the coil model were wound against each other. Reversing one half gives 2.0 nH.

Upper varactor tap above the supply
   Centring the top varactor section near 1.25 V needed a gate bias of about 1.9 V. The tap is now a divider
   from VDD, so Kvco falls off at the top of the control window. A lower-threshold varactor or a lower
   window would mend it; the flatness row of the plan is not met yet.

Varactor tap spacing moving with the process corner
   The lower tap segments were 0.35 µm poly and the unit resistor that sets their 2 µA is 2.85 µm wide.
   Their ratio differs by 6 % between the ss and ff corners, so VB_VAR0 sat 0.054 V further below the
   diode's gate at ff_m40C_1v89 than at ss_m40C_1v89 and the two cold corners wanted opposite tap
   settings. The segments are now 0.69 µm (2.4 %). At 2.85 µm the start-step replica's 32 copies carried so
   much capacitance to substrate that VB_VAR0 had not settled 3 µs after enable at tt_27C_1v80.

Staircase errors up to 0.3 V on the varactor gates
   The gate bias RC settled in 50 ns to microseconds, much slower than 12 ns staircase steps. Each tuning
   point now starts from its own operating point, and the gate resistor (10 kOhm) and coupling capacitor
   (1.2 pF) settle the gate in about 14 ns.

VCTRL node capacitance read as 6.9 pF
   The start-up transient had not died away when the capacitance was measured. The bench now waits 60 ns
   and removes the baseline current.

Unit-current amplifier out of headroom
   A follower output stage saturated. The amplifier now drives a PMOS directly.

Hot start-up margin
   Band 15's loaded Rp was held down by the short pair's output conductance and the bank switches as well
   as the hot coil, so gm·Rp/2 was 1.27 at ss_125C_1v71. The pair is now 200/0.25 um, the switches are
   twice as wide and the tail is 7 mA at start. gm·Rp/2 is at least 2.17 at both hot corners.

Tank paths on a narrow spine
   Every bank unit and varactor section reached its tank pin through a 1.4 um met4 spine, 124.7 um long,
   and the pair and the fixed capacitors through a 1.6 um stripe of the top section's plate. Extraction
   is capacitance only and the coil model carried the met5 strap alone (0.0689 Ohm a side), so the start-up
   margin on the drawn core was overstated: about 4.2 Ohm end to end on the spine, some 1.4 kOhm across
   the tank at band 15. Each tank net is now one met5 sheet from its pin over the pair, the fixed capacitor
   and the bank and section column, with via4 arrays on every element's feed, and the coil model carries
   each side's worst path from the layout script (0.1715 Ohm, bank bit 0). The start margin that this
   cost is the next entry.

Start margin lost to the tank paths
   With every tank path's resistance in the coil model, gm·Rp/2 at band 15 fell to 1.97 at ss_125C_1v71
   and 1.94 at ff_125C_1v71 (osc bench, extracted core of commit 0131582). Band 15 runs about 17 % lower
   than band 0, and the coil's parallel resistance goes as f², which accounts for most of the gap. The
   bank switches take only about 4 % of band 15's loss, and switches twice as wide gained 0.04 while
   range_high fell to 2.440 GHz, so they were kept. The tail's reference in the bias block is now six
   units (60 µA) where it was five, which raises the whole tail by a fifth. gm·Rp/2 at band 15 is 2.08
   at ss_125C_1v71 and 2.07 at ff_125C_1v71 (osc bench, extracted core, sign-off run of commit 294bbdd).

Step response at the cold fast corner on the sheet-drawn core
   On the core with met5 tank sheets, the loop bench's ten transistor cycles at ff_m40C_1v89 lagged their
   model by about 0.8 ps a cycle while the phase error was near +30 ps and then held a constant 4 ps
   difference, which put step_response at 19.5 to 21.4 % over five variants of tail current,
   compensation feed and coil path resistance (12.5 % on the core before the sheets). The transistor
   run's charge per cycle against its phase error crossed zero about 4.4 ps later than the fitted deck's
   probe. The cause was the tank's ripple on VCTRL (15 mV at 4.8 GHz there), which the pump turns into
   charge because the DN edge always meets it at the same phase, and which the fitted deck did not carry.
   The fitted deck now puts the ripple measured in the loop deck's pre-run on the pump's output, and
   step_response reads 10.9 % at ff_m40C_1v89 and at most 11.2 % at the five corners (loop bench,
   extracted core, clean-clone ``.ci/run`` of commit 20f534f; ``doc/attempts/step_response_9.rst``).

Cold swing past the oxide limit
   With the tail sized for the hot corners, the cold corners' low-loss coil drove the tank to 1.0 V a side,
   and the top varactor section reached 2.34 V against its channel. An amplitude loop now trims the upper
   part of the tail, and the top section's coupling is 0.9 pF.

Off bank switches at 2.3 V
   Off nodes pulled to VDD swung to VDD plus the swing against a grounded gate. They are now pulled to a
   divider near 0.9 V through nfets driven by local inverters.

Tank frequency creeping after each start
   With the bank's off nodes pulled to their bias by small nfets, each pull conducted more when its node
   swung low than when it swung high, so the swing was rectified into the off nodes. They rose from 0.89
   to 0.95 V over 300 ns and the divider behind them sagged, and the held tank's frequency crept up by
   1.5 MHz at tt (band 6), still moving when the loop's transistor runs began. The off nodes now reach
   their bias through 50 kOhm of poly ahead of each switch, which leaves the switch almost no swing to
   rectify, and the bias is a stiff poly divider with 2 pF. The same 300 ns run then drifted 60 kHz
   between 50 and 150 ns instead of 550 kHz.

Fixed temperature varactor not enough
   The tank drifted nearly the same number of MHz in every band (32 to 34 MHz over -40 to 125 C) because
   the coil's loss pulls the low bands more, while a fixed capacitance step moves band 0 1.5 times as far
   as band 15. Part of the compensation now sits on each bank unit and counts only when its bit is on.

Temperature compensation following the resistor corner
   VB_TEMP was the main bias loop's current into poly. That loop runs in moderate inversion, so its
   current falls faster than 1/R and VB_TEMP's rise from -40 to 125 C followed the resistor corner: 0.355 V
   at ff_125C_1v71 (res high) against 0.434 V at ss_m40C_1v89 (res low), where the tank asked for about
   0.41 V at every corner. The bank's share of the compensation was also about a third too strong, most
   at ss, where band 15 moved 8.7 MHz more than band 0. f at V_mid moved by -9.2 to -7.1 MHz over the range
   at ff_125C_1v71 and by +1.4 to +10.1 MHz at ss_m40C_1v89, and the drift row read 0.479 and 0.455 V there.
   VB_TEMP now comes from a loop of its own in weak inversion, whose current is n kT/q ln 8 over poly,
   mirrored five times into 2.6 times that poly, so it is PTAT and its rise (0.408 to 0.439 V over the
   five corners) no longer follows the resistor. The bank's share is three quarters of what it was. f at
   V_mid now moves by -2.4 to +2.2 MHz in bands 0, 7 and 15 at the five corners.

Start-up run without its kick
   At ss_125C_1v71 the first operating point fell back to source stepping, which drops ``.ic``. Band 0
   then started from numerical noise and took 6.1 ns instead of about 2.9 ns. The deck now gives the bias
   loops' levels as guesses, and the stage refuses a point that does not start 1 mV off balance.

Tuning points on the wrong bias state
   Once the tuning decks converged their operating points, every point after the first solved its
   operating point from the previous point's running tank and landed on another bias state, with about
   2 mA more in the core and a nearly flat tuning curve. Each point is now reset before its operating
   point. The node-capacitance deck had the same fault, and at ff_m40C_1v89 its third level started from
   1.78 V of VCTRL.

Varactor taps and VB_TEMP still moving after the start step (R28)
   The taps hung from a 2 uA string (VB_VAR0 behind about 280 kOhm) into about 8 pF each, and VB_TEMP
   was five times the temperature loop's current into 101 kOhm with 3.2 pF and the core's load. From
   enable, the bias bench (``benches/bias.sp``, run to 20 us on the landed block) read VB_VAR0 744 mV
   low at 1 us at tt and within 5 mV only after 14.8 us (19.6 us at ff_125C_1v71), VB_VAR1 after 12.1
   us, VB_TEMP after 3.1 us (106 mV low at 1 us; 4.5 us and 270 mV at ff_125C_1v71). A string scaled up
   20 to 30 times settles in time but costs 1 to 1.4 mA for good (the mid ladder carries 38 uA of each
   copy), raises VB_VAR0's noise at 1 MHz from 28 to 95 nV/rtHz, and lowers the taps' impedance under
   the running tank. Scaling by wider fingers instead of copies moved VB_VAR0 by up to 9.6 mV at the ss
   and ff corners, because the kit's corner shift of vth follows each instance's width. The block now
   keeps its own string and loop unchanged and adds, for the start step only (START high), scaled
   replicas: 32 copies of the string, its mid ladder, sink and sink reference, linked to VB_VAR0 and
   VB_VAR1, and 80 copies of the temperature loop, linked to its raw node. Each replica is one instance
   with m=N of the original devices, so its levels are the block's own and the links carry no current
   once settled. ``python3 benches/stage_bias.py`` now reads 0.85 us at tt (VB_TEMP) and 0.64 to 0.74
   us at the other corners (``signoff sim signoff/giatank.toml bias --corner ...``), with every
   operating-point level within 0.71 mV and IUNIT within 0.013 % of the old (``benches/bias_op.py``).
   The replicas draw about 2.5 mA during the step and nothing after it.

VB_TEMP noise on the tank (R29)
   VB_TEMP carried 724 nV/rtHz at 100 kHz and 152 nV/rtHz at 1 MHz at tt (the bias bench's .noise),
   the temperature loop's noise into 101 kOhm. It now reaches VB_TEMP through 260 kOhm of
   res_xhigh_po into 27 pF, a corner of 20 kHz at tt and 26 kHz at the cold corners with the core's
   load, and reads 113 and 18 nV/rtHz. The filter carries only the core's junction leakage, about 3 nA
   at 125 C, which is what holds the resistor to 260 kOhm (VB_TEMP 0.7 mV lower there). With the whole
   capacitor on VB_TEMP, a 10 ns tuning point of band 8 read 0.45 MHz low at every level, since the
   starting tank pumps charge into VB_TEMP through the temperature varactors' channels and 27 pF
   held it where 3.2 pF had let it move; VB_TEMP keeps its 3.2 pF and the rest sits behind 10 kOhm,
   and the point then reads within 0.04 MHz of the old block. A transmission gate joins the raw node
   to the capacitor during the start step.

Band changes kicking VB_TEMP (R39)
   Every bank bit's tcomp capacitors (about 67 fF a unit and side) sat between its bank node and a feed
   from VB_TEMP. A bit that switches moves its bank node by the off bias, and the charge went through the
   feeds into VB_TEMP's filter, which holds it for microseconds. At ss_125C_1v71 one unit moved VB_TEMP by
   -7.8 mV 80 ns after it switched on and -3.3 mV 400 ns after, and bit 3 by -54 and -30 mV
   (``benches/band_kick.py``, schematic core of commit b3ba861). The bank node rises slowly when a bit
   turns off (its pull passes the off bias through an nfet and 50 kOhm, some 300 ns at that corner), so
   a cancelling capacitor driven from the bit's own logic, on VB_TEMP or on the feed's midpoint, left
   transients of 30 to 60 mV 80 ns after the search's change from code 8 to 4 and was dropped. The feeds
   now hang from tfeed, a follower of VB_TEMP in the core (nfet pair on a poly tail, pfet mirror,
   0.8 pF), which takes the charge and restores tfeed within tens of ns. Every single-bit step at that
   corner now moves VB_TEMP by 0.42 mV or less, and bit 3 by 0.64 mV or less at the other four corners
   (schematic core of commit 1850c65).

Bands lowered by the drawn wiring
   The drawn core's wiring, about 2.9 pF in all and 0.35 pF on each tank node, lowered every band by 3 to
   7 % and narrowed the tuning ratio on its first extraction (osc bench on commit 5a7bd90). In the bank
   switches the bankp and bankn fingers ran side by side on met1, a capacitance that the bank cannot
   switch out. The switch now keeps the two nets apart except at mid-finger, bit 0 sits lowest in the
   bank, and the bank's tracks keep away from the band and DC tracks. The bank unit and its switch are
   6 % larger, the varactor sections 18 % larger and the fixed capacitors 15.8 µm a side. range_low,
   range_high and band_overlap are met at every corner on the extracted core.

Flicker of the amplitude loop's sinks
   The amplitude loop's offset sinks were short devices, and their flicker noise moved the regulated
   amplitude and with it the tank's frequency. They are now 1.45 µm by 2.5 µm at the same 10 µA, with
   the same regulated amplitude.

Varactor stress above the plan at the cold corners
   With the larger varactor sections of the drawn core, the top section's peak gate-to-channel voltage
   read 2.01 V at ff_m40C_1v89 and 2.07 V at ss_m40C_1v89 against the plan's 1.98 V (osc bench, extracted
   core), at 0.35 V of VCTRL, where the coil loses least and the swing is largest. The peak came from the
   start of each tuning point, which starts the tank from its operating point with the whole tail on, so
   the swing overshoots to about 0.71 V a side before the amplitude loop trims the tail, against 0.54 V
   settled. No enabled part starts that way. The core's EN closes the tail's reference switch and the
   tail's gate charges through its filter over some 100 ns, and the amplitude loop follows the swing as it
   grows. The bench's row now takes every device's peak over the settled tuning points and over a start
   from EN at both ends of the window, and keeps the old figure as ``stress_start_op_v``. A lower top tap
   and a lower regulated amplitude had each moved the old figure by only 0.03 to 0.05 V
   (varactor_stress attempts 1 and 2), so no circuit was changed for it.
   The row's largest figure is now the core's enable inverter at the edge of EN (1.968 V at ss_m40C_1v89),
   whose output overshoots the supply by about 80 mV.

Dividers
--------

Ring stuck at 011111
   ngspice node names ignore case, so the correcting flop's ports A and C were the same nodes as its inner
   stack nodes ``a`` and ``c``. The inner nodes were renamed.

Late complementary phases (P6 to P11 about 33 ps late)
   A TSPC output node rises one stage later than it falls. The true path's first inverter now rises slowly
   (p 0.42 / n 0.84) to match.

P5 and P11 late by 9 and 25 ps
   Flop 5's state node also drove two flop inputs. A buffered feedback inverter gives every state node the
   same load.

Wrong phase order at 3.5 GHz in, ss_125C_1v71
   div12's clock reached only 1.36 V, so the first stage's pfet never turned off. The clock buffer was
   doubled (p 8 / n 4).

Measurement window too tight
   A 1 fs guard on the phase-offset window put the next P0 edge in the wrong window at ss_m40C_1v89. The
   window now opens half a phase spacing early, and a test covers the case.

Phase edges slowed by the route to the logic
   The divider and loop decks loaded each phase with the counter's clock pin alone, while the counter sits
   with the rest of the logic, about 125 um away. With that route (0.2 fF/um, 25 fF a phase) in the divider
   deck, P0 rose in 334 ps at tt against 189 ps without it, and the detector's delay follows its input's edge.
   Every phase driver is now 1.75 times as strong (p 3.5 / n 1.75), which puts P0's rise back near the edge
   the loop was designed with, and the divider and loop decks carry the route on all twelve phases. P0 rises
   in 197 ps at tt, 231 ps at ss_125C_1v71, 169 ps at ff_m40C_1v89, 205 ps at ss_m40C_1v89 and 193 ps at
   ff_125C_1v71, and self-correction from the three illegal states and division at 1.9 and 3.0 GHz hold at
   all five corners (``benches/stage_div.py`` at each corner, schematic). Drivers three times as strong
   (121 ps at tt) were tried first. They lowered the pump's charge gain at V_lo by about 3 %, and
   bandwidth_low fell to 1.495 MHz at ss_m40C_1v89 (``doc/attempts/step_response_7.rst``).

Detector and pump
-----------------

Net charge slope 14 to 40 % high
   The detector's outputs ended on the flops' reset-to-Q, which takes about 0.3 ns and depends on how
   recently the flop was clocked, and slow driver edges did not settle within the pulse. The outputs were
   made to end on a buffered reset, which brought the slope to 1.02 to 1.05 of the pump current. The
   edge latches that later replaced the flops end them the same way, through each latch's own pull-up.

Pump output jumped at each switch edge
   The source and sink nodes moved whenever both switches were briefly off, and the switch gates' charge was
   kicked into VCTRL. The drivers now turn the new switch on before the old one turns off. The 4 pF first
   added on each of those nodes was later removed (see the charge gain in the loop below).

Pump memory of VCTRL
   Each pulse's charge followed the dump node's distance from VCTRL, about 0.65 fC/mV with 4 pF on the
   source and sink nodes, and the dump node strayed from VCTRL for 50 to 100 ns after each kick. The
   cause was the replica's 100 ns view of VCTRL: its 8 pF node drew current while following, the source
   carried 18 times that, and it flowed into a follower of 880 Ohm. A faster follower alone did not help.
   A 1 us sense path, a 450 Ohm follower and a 1/18 gate diode brought the memory from 1.0 to 2.0 pF down
   to 0.06 to 0.14 pF in the loop bench's open-loop probe at the five corners.

Charge gain in the loop
   With 4 pF on the source and sink nodes the pump delivered 0.57 to 0.78 of its DC current in the loop,
   because the node caps took a share of each pulse and returned it to the dump node. They were removed,
   since make-before-break drive already holds the nodes, and the gain is now 0.85 to 0.93 of the DC
   current. The rest is the nodes' own capacitance (0.3 to 0.5 pF of the 1080 um devices) against
   VCTRL's 2.3 pF; the loop bench measures it and the model takes it.

UP gate kick without the node caps
   Without the caps, UP's rising edge left the source node 37 mV high, which then settled into VCTRL
   within the pulse, a 6 ps static offset. A 10 um dummy on UPB at the source node cancels it, and a 7 um
   UPB pull-up keeps the reset pulse within 300 ps at the slow corner.

Detector delay follows the input edge
   The flops' clock delay grew by 12.5 ps between the loop bench's 50 ps reference edge and the
   divider's 110 ps edge, which showed as a locked error of about 12 ps. Strong input inverters ahead of
   the flops, with a threshold a little below mid-supply, halved it. With the edge latches the input
   inverters carry a 3 um pfet against a 6 um nfet, whose lower threshold trips early on a slow rising
   edge and loads P0 less. On its 50 ps reference and P0's 194 to 198 ps rise the spur bench still
   reads the UP path 7.5 to 15 ps faster than the DN path at ss_125C_1v71, where the pump bench with
   equal edges reads it 9.9 ps slower.

Locked error under mismatch (R41)
   The spur bench's eight samples at ss_125C_1v71 locked at −39.4 to +57.3 ps while their UP and DN
   windows stayed within 7 ps of each other. The spur run's own switch edges put the detector's path
   skew at −48.4 to +48.5 ps, and probes of the sample decks placed it in the two kit flip-flops, whose
   clock-to-q delay of 421 to 488 ps came from minimum devices. Sized edge latches, set through one
   stack of 12 um nfets from each input, replaced them, with a three-stage reset from the latches'
   outputs, and a lower input threshold followed. The samples now lock at +7.3 to +26.9 ps with a skew
   of −15.0 to −7.5 ps (spur bench on the extracted core, commit a090432). The detector's estimated
   jitter density fell about tenfold at tt with the flops gone (edge paths of the jitter bench, outside
   the project). Two parts remain and stand. The skew leans on the bench's unequal edges (previous
   entry), so every sample locks late. The pump's current mismatch in lock, −1.1 to +5.3 % against
   +3.4 % at the nominal point, comes mostly from the replica source (60/1 um lvt at a gm/Id of 9, a
   1.3 % sigma), and a larger replica or a standard-threshold source did not mend it
   (`doc/attempts/spur_locked_error_1.rst` to `spur_locked_error_3.rst`). The spur row is 49 dB inside
   its limit at the worst sample.

Charge gain lost at V_lo
   At V_lo the pump gave 0.66 to 0.69 of its DC current per unit phase error in the open-loop probe at
   ss_m40C_1v89 and ff_m40C_1v89, against 0.87 at V_mid. Traces of single ±20 ps cycles showed the
   detector's net window following the error within 2 ps at both holds, and the UP side delivering its
   full current, since both UP switches are saturated near V_lo. The DN side lost the charge. Near V_lo
   the DN switches sit 30 to 55 mV across in triode, and during their 50 ps hand-over they split the sink
   current between dump and VCTRL by the two drain voltages. While one side runs alone for the error,
   the other side's whole current stays on dump, which moved 10 to 45 mV against VCTRL with 1 pF there.
   Over the +20 ps and −20 ps cycles the DN charge departed from its window by 16 fC of the 50 fC that
   the error asks for. The dump node now carries 8 pF, which holds that excursion near 3 mV and raised
   the model bench's ratio at V_lo to 0.75 (ss_m40C_1v89) and 0.79 (ff_m40C_1v89). What remains follows
   VCTRL's own step of about 12 mV during the hand-over. DN switches of 6 um reached 0.83 in the probe
   but broke the UP/DN mismatch over the window at the hot corners (5 to 14 %). A cascode under the
   switches added 3 % at V_lo on top of the capacitor and, without it, 8 % at V_mid, which widens the
   spread. Stronger DN and DNB pull-downs lost make-before-break, and a faster DNB fall alone gained
   nothing. The probe figures are schematic, from `benches/gain_probe.py --trace` with the node share
   at 0.7 pF (runs /work/runs/wt-gain_probe0_C before, /work/runs/wt-gain_try_* for the variants, the
   DC sweeps of the pump deck in /work/runs/wt-gain_capop).

Trim mirror out of headroom at slow, cold and low supply
   At slow transistors, −40 °C and 1.71 V the pump's current stopped following its codes. At V_mid and
   trim 3, band scales 2 and 3 gave 1.28 and 1.32 times scale 0 (design 1.375 and 1.5625), and at scale 3
   trim 7 gave 1.14 times trim 3 (design 1.33; pump deck of the model bench run below). The trim
   mirror's outputs reached NB through nmos selects with their gates at VDD and their sources at NB,
   about 0.72 V, so with slow devices, cold, at the low supply they had almost no overdrive. At band
   scale 3, trim 7 the output node rose to 1.60 V and the mirror's output devices left saturation. The
   model bench run there with vdd = 1.71 read charge gains of 0.67, 0.82 and 0.81 at V_lo, V_mid and V_hi
   and a least fc after trim of 1.27 MHz, and its pump deck gives a code error of 21.7 % (the measure of
   the row pump_code_error, taken afterwards on its log; extracted core, commit a593f10, run
   /work/runs/base_model_x of ``signoff sim signoff/giatank.toml model --corner ss_m40C_1v89
   --at vdd=1.71``). No corner of the limits crosses slow and cold with the low supply, so no bench had
   seen it. Each output finger is now selected by a pmos at its source, driven by an inverter of its
   trim bit, and every output drain sits on NB, as on the input side. The DC currents at the five
   corners moved by under 0.15 % (pump deck alone, before and after, outside signoff), and at the
   crossing the code error reads 1.67 %, the charge gains 0.76,
   0.93 and 0.90, and the least fc 1.42 MHz, in band 2 at V_hi (gain bench, run /work/runs/fixA_gain_x).
   The rest of that shortfall is the tuning curve, which flattens at the top of the window at 1.71 V
   (``doc/attempts/crossing_bandwidth_low_1.rst``). The gain bench keeps the case as rows.

Loop gain spread over 2:1 at slow, cold and low supply
   With the trim mirror mended, the least fc after trim at slow transistors, −40 °C and 1.71 V is
   1.42 MHz, in band 2 at V_hi, and the greatest 2.76 MHz, in band 0 at V_mid (gain bench). The
   top varactor tap follows the supply and cannot rise above it, while the two lower taps follow V_mid
   plus a diode Vgs, so with slow devices, cold, at the low supply the three sections' steps crowd
   together. The local slope becomes one bump that peaks near 0.77 V and falls 1.8 times toward V_hi, and
   the trim, which sets Icp from the average slope over the window, leaves V_hi short. The pump's charge
   gain also falls toward the window's ends (0.75 and 0.89 of its DC current at V_lo and V_hi against
   0.93 at V_mid), because the steering pairs work as cascodes at the far end of their side and the
   250 ps pulses end before their currents settle. A lower VB_VAR0 met the crossing and broke the
   bandwidth rows of three corners, and resized steering switches moved the charge gain by a few
   percent either way (``doc/attempts/crossing_bandwidth_low_2.rst`` and ``_3.rst``). No mend was
   found, and crossing_bandwidth_low stands unmet in ``signoff/pending``. The gain bench now also probes
   the fastest band's own code where its slope peaks, because the design code's charge gain had put
   that band's greatest fc at V_mid.

Loop
----

Transistor loop started from the wrong control voltage
   The operating point of the whole loop failed gmin and source stepping, and ngspice fell back to a
   transient operating point, which drops ``.ic``. VCTRL then started near 0.3 V. A 1 TOhm shunt on every
   node (``rshunt``) mended it for a while, but after the pump's follower was enlarged the fallback came
   back. The loop deck now holds VCTRL at the preset voltage through 100 Ohm from a bench source and lets
   go over 1 ns at 80 ns, before the detector is enabled; the filter's inner node settles to the same
   voltage in the operating point, whichever way ngspice reaches it.

Floating replica node with the pump disabled
   With the pump disabled the replica node of the pump has no DC path, which also defeated the operating
   point. The pump is now enabled from the start with both switches off, and the detector has its own
   enable (``PFD_EN``), raised between two divider edges. This also lets the replica loop settle before the
   first comparison.

Loop oscillating around lock
   The first closed loop (fitted oscillator, transistor detector and pump) swung with a growing
   oscillation of several hundred picoseconds. The pump's dump node, held at VCTRL by a follower with a
   12.5 uA tail, wandered by 0.5 V during one-sided pulses, and the charge per cycle followed the dump
   node rather than the phase error. The follower's tails are now 100 uA and its devices four times
   wider; the loop then settles to its locked error.

Locked error far from the model's
   The detector's DN pulse is about 40 ps wider than UP, so the loop locks with the reference about
   53 ps ahead. The model, given the pump bench's net charge per cycle, predicted 77 to 80 ps, and a
   20 ps start placed from it was in fact a 3 ps start. The loop bench now finds the locked error with a
   40-cycle run of the fitted loop, places the start 20 ps from it, and sets the model's net charge per
   cycle to match it. The offset itself is not mended yet; it will bear on the reference spur.

Correction check too strict after a reversal
   The ten transistor cycles reverse the error from +20 ps to −20 ps at the fifth cycle. The loop was
   still moving the old way, so the error's size grew by 0.3 ps over the last five cycles although VCTRL
   had moved the right way, and the check read 0. The check now asks for VCTRL's first move and for the
   error to bend toward zero (the sign of its mean second difference).

Whole-loop operating point at ss_m40C_1v89
   The loop deck set gminsteps=40 and srcsteps=40, which selects spice3's fixed stepping from 1e28 S in
   place of ngspice's adaptive stepping. Both failed at nearly every corner and control voltage, and the
   transient fallback either failed (the detector's UP pass gate was only where it stopped) or dropped
   the dividers' ``.ic``, moving P0 by whole tank cycles. The deck now uses adaptive gmin stepping at once
   (1 to 6 CPU-seconds at every corner) and fails if a divider node starts away from its ``.ic``. The
   tuning decks carried the same options and fell back to the transient operating point at
   ff_125C_1v71, and now use the same line.

Bandwidth below the range at the window's low end
   Once the model bench took the bias block's unit current and the pump's charge gain in the loop, the
   least fc over the bands fell to 1.17 to 1.45 MHz, because the gain is only 0.69 to 0.81 of the DC
   current at V_lo (0.86 to 0.92 at V_mid and V_hi). R1 went from 6.2 to 7.75 kOhm to centre the range.
   The spread between V_lo and V_hi was still about 1.9 to 1 at the res-low corners, wider than the
   bandwidth range allows. The pump's loss at V_lo was traced to its DN switches (see the charge gain
   lost at V_lo above), and the capacitor on the dump node brought the least fc to 1.51 MHz at
   ss_m40C_1v89 and 1.64 MHz at ff_m40C_1v89 (model bench, schematic, runs of the second recorded
   attempt at bandwidth_low).

Transistor loop slower than the model in its first cycles (partly open)
   In the ten transistor cycles at tt and ss_125C_1v71 the error fell by 0.3 to 0.7 ps a cycle after the
   20 ps start, against 0.9 to 1.8 ps in the model and in the fitted settling run, which agree within a
   few percent. The C1 node showed that the pump delivered about a third of the expected charge, so the
   run had started much nearer its own lock than 20 ps. The fitted deck, which finds the locked error,
   drives the detector's FB input with a 90 ps edge, while the counter's output stage gives P0 a 190 ps
   edge into the detector's input inverter, and the detector's delay follows the edge: with P0 driven
   through the counter's own output stage, the fitted deck's locked error read 12 ps at tt instead of 4
   (22.8 ps at ss_125C_1v71). That deck, tried, put 1 to 2.5 ps of cycle-to-cycle scatter on the fitted
   settling run, from the time steps across the added inverter edges, and missed the lock row, so it was
   taken back. The detector's sensitivity to the FB edge rate is to be removed in the detector, or the
   fitted deck's output stage run at a finer step. Neither a 20 mV ripple at twice the tank frequency on
   VCTRL (as in the transistor loop) nor the oscillator's response to a fast VCTRL step (95 % of the
   static Kvco within 12 ns) changed the picture. The held tank's creep, the smaller part, is modelled.
   The divider bench had loaded P0 with a bare flip-flop, not the detector's input inverter, so its P0
   was faster and earlier than in the loop. It now carries the detector's feedback input, and reads P0's
   rise at 189 ps at tt (the loop deck's own P0 rises in 189 ps) and its delay 62 ps longer. The fitted
   deck's FB edge takes that rise time at each corner, and its locked error at tt moved from 4.2 to 9.1 ps.
   The ten transistor cycles then agreed within 15.9 % at tt and 30.5 % at ss_125C_1v71 (loop bench on
   commit 8598d4b, schematic), against 28.5 and 64.8 % before. What remains grows cycle by cycle, as if
   the transistor loop's gain were about two thirds of the model's over its first cycles.

Whole run started on a creeping tank
   The whole-transistor settling run at tt_27C_1v80 locked, but read step_error_pct 32.1 % with a tail
   of 5 to 10 ps that the model lacked. Its detector started 36 ns after the tank's kick, while two slow
   nodes were still recovering from the start. As the swing builds, the tail node's mean rises by 0.2 V
   and pulls the tail mirror's filtered gate about 18 mV under NBIAS through the tail devices' gate-drain
   capacitance. It recovers through the tail filter in about 100 ns, so the tail current and the
   amplitude rise, and the tank runs 136 kHz faster by 200 ns. VB_TEMP takes the charge of the
   compensation varactors, whose mean capacitance moves with the swing. It jumps about 4.5 mV at the
   kick and then falls through its 101 kOhm over about 0.7 µs, to a level 1.5 mV under its operating
   point, so the tank then runs 217 kHz slower by 3 µs. Forced runs of each node account for the creep
   within 33 kHz (``doc/attempts/step_response_6.rst``, runs of ``benches/creep_probe.py``, schematic).
   The whole run now holds these nodes through the bench until 60 ns, VB_TEMP at its level under the
   swing, and enables the detector after 80 ns. The model takes the remaining creep as in the ten
   cycles. With the bias block's start step and VB_TEMP filter (START low in the decks), VB_TEMP
   jumps half as far and then heads, over microseconds, for a level 3.7 mV under its operating point.
   The tail mirror's part is unchanged, and the plain start still rises by about 120 kHz. The circuit
   itself still creeps this way after every start (partly open). The tail filter's
   recovery and VB_TEMP's settling are to be brought inside the start step, before the loop closes.

Loop model
----------

Detector skew modelled as a leak
   The detector's 40 ps DN skew and the pump's zero-error charge entered the model as a continuous
   current. This gave a VCTRL ripple that the circuit lacks and moved the model's first cycles by 2 ps,
   so the model lagged the fitted settling run. The skew is now a DN extension inside the pulse, and the
   model starts from the deck's own VCTRL and C1 node.

Pump bench unit current
   The pump bench feeds 20 uA into IUNIT, but the bias block gives 15.8 uA at ss_125C_1v71, so the
   model's pump was 27 % strong there and the model missed the slow corner's settling by half the step.
   The loop bench measures the pump's charge gain in open loop in the fitted deck, with the bias block's
   own current, and both benches now scale the pump bench's currents to the bias block's unit current at
   the corner, read from an operating point of the bias block driving the enabled pump.

VCTRL correction moved the dividers' start
   A 10 mV change of the preset VCTRL shifted P0's first edge by four tank cycles, because the dividers'
   start depends on the tank's first swings. The final transistor run now reuses a pre-run's VCTRL
   unchanged, and the bench checks that P0 starts where its pre-run did.

Held probe missed the closed-loop lock
   Holding VCTRL through 10 Ohm removes the C2 step that the pump responds to, so the locked error read
   2.7 ps off. The held probe now only centres the free probe.

Sampled start state
   The tank's ripple on VCTRL put a single sample 4.7 mV off at ss_125C_1v71. The start state is now a mean
   over the cycle before the first edge.

Missing last edge
   The edge-by-edge simulation stopped when no event was pending, so the last divider edge was never
   found. An end-of-run event now bounds the integration.

Detector's delay on the divider's own edge
   With the extracted core, the ten transistor cycles missed the model by 21.6 % and 25.6 % at the slow
   corners. The detector's DN rose about 2.3 ps later after the divider's own P0 than after the fitted
   deck's edge of the same 10-90 % rise, whose shape is symmetric where the real edge is slow at its top,
   and UP about 0.9 ps sooner, so the transistor loop locks 0.6 to 4.0 ps later than the fitted deck. The
   loop bench then measured that skew from the detector's outputs in both runs and started the model of the
   ten cycles from the fitted locked error plus the skew (``doc/attempts/step_response_8.rst``), which the
   next entry replaces.

Detector skew taken from the judged run
   The skew of the entry above came from the UP and DN waves of the ten transistor cycles themselves, the
   run that step_response judges, and the model of those cycles also took its start state, held frequency,
   first error and reference edges from that run's waves. The model's parameters must come from block
   runs. The fitted deck's FB is now one period of the divider deck's own P0 at the corner
   (``stage_div.period_table``), so the fitted deck's locked error already carries the detector's answer
   to the real edge. The model of a transistor run (``corner.transistor_model``) starts from the last
   pre-run, which is the same deck until the detector is enabled, and from the programmed reference edges,
   each delayed by the reference's own 1.2 to 1.4 ps to the detector's input as the fitted deck's probe
   measures it. Without that delay the model started about 1.2 ps short of the transistors' first error, and
   step_error_transistor_pct read 14.3, 11.7 and 17.8 % at tt_27C_1v80, ss_125C_1v71 and ss_m40C_1v89
   (loop bench on commit f7dc7ad, extracted core), against 10.8, 8.5 and 16.1 % with it (commit dbe2acc).

Benches
-------

Operating points stalled by the 12-phase counter
   Every tuning point's operating point failed gmin and source stepping on the counter's dynamic nodes,
   and the counter took most of a point's time. The tuning decks now carry the counter's own input
   inverter as the divide-by-2's load, which cut a band of seven points from 88 to 18 CPU-seconds at tt.

Node capacitance lost in the ripple
   At ff_m40C_1v89 VCTRL carried about 0.1 V of ripple at twice the tank frequency, and the old step
   measurement read single samples of it. Averaged levels then showed the next fault: the start-up drift
   of the varactor taps, which settles over microseconds, is larger than the step's own charge, so no
   baseline held. The measurement now differences a held and a stepped run of one operating point and
   integrates over whole tank cycles.

Start bench on the wrong corner
   The start-up stage defaulted its corner to tt_27C_1v80, so inside a sign-off run at another corner it
   wrote its own typical header and never read the corner's netlist. The sign-off run refused it. The
   corner now comes from the sign-off environment unless one is named.

Divider deck slowed by its loads
   Twelve kit flip-flops on the phases made the divider deck 100 CPU-seconds at tt. The phases now carry
   the counter's clock inverter, as in the loop deck.

Deck parameters ignored
   A deck's own ``.param`` defaults came after the values composed by the bench script and overrode them.
   The defaults were removed from the decks.

Drift bench over its limit
   The first drift script ran the whole pump stage (with the detector's timing deck and the 8 us hold
   transient) and the node capacitance at three levels, at both temperatures, about 40 CPU-minutes a
   corner, though its figures read none of the timing and only the largest node capacitance. It now runs
   the holds at DC, the pump at the chosen codes and the node at V_lo, 250 to 300 CPU-seconds a corner.

Drift bandwidth from the pump's DC currents
   The drift bench gave the model the pump's DC currents, while the model bench scales them by the pump's
   charge gain in the loop (0.69 to 0.92 of the DC current), so the drift bench's fc read high by the same
   factor and drift_bandwidth_high read 3.11 MHz at ff_m40C_1v89. The drift bench now runs the same
   open-loop probes at the three holds at each running temperature and scales its currents by them.

Drift slopes low from one level per lock
   With one tuning level at each predicted lock, the spline through it and the holds 0.25 to 0.45 V away
   read the hot slopes 1.5 to 3.6 % below a 25-level curve at tt. The bench now places levels 0.04 V
   either side of each lock, and the slopes agree within 1 %.

Sign-off over its limits on a slower machine
   On another machine of the same kind every ngspice run took two to three times its CPU, and the drift
   bench, whose limit of 20 minutes was about 1.5 times its wall time here, stopped at every corner, so the
   configuration failed. The drift bench also repeated, at whichever end of the junction range the corner
   sits, the model bench's pump, tuning and probe runs. The drift cases now run inside the model bench,
   reading the corner's own end from the model's runs, every bench's limit is at least three times its
   slowest wall time, and the benches now built take 131 CPU-minutes and the whole ``.ci/run`` 22.9 minutes
   (clean-clone run of commit f287d96).

Set-up that needed the lock beside the clone
   ``make build`` copied the locked limits from the folder beside the clone before anything else, so the
   README's set-up failed in a clone with nothing beside it. The committed copy of the locked files now
   serves, ``signoff run`` compares it with the lock, and the copy is refreshed only by ``make lock``,
   which is not part of ``build`` or of CI.

Release shorter than the filter's time constant
   The plan's release held V_mid for 100 cycles, three times an R1·C1 of 0.33 µs. The filter's R1·C1 is
   0.58 µs at tt and 0.79 µs at ff_125C_1v71, so after the trim's V_hi count the C1 node was still 64 mV
   (tt), 92 mV (ff_125C_1v71) and 37 mV (ss_m40C_1v89) from VCTRL when the pump turned on, and the pump's
   slow sense node 118 mV at tt (hold deck with the logic's timing, schematic). The loop still locked, but
   it started from a state that the model's pump, which has no memory of VCTRL, could not follow. The
   release now holds V_mid for 350 cycles; the C1 node is then within 0.9 mV of VCTRL at tt and 4 mV at
   ff_125C_1v71, and the cold start is 2.5 µs longer.

A real array of the phase source not writable from cocotb
   cocotb on Icarus hands out a word of a SystemVerilog real array as a logic handle that takes no real
   value, so the phase source's skews could not be set from the monitor bench. Its top holds one real a
   phase and copies each into the source.

Every finger a transistor in the extracted core
   Magic's extraction writes every finger as a device of its own, 361 in the core against 65 in the
   schematic, and the oscillator bench took 293 against 118 CPU-seconds at tt with the same figures.
   ``layout/merge_fingers.py`` merges parallel fingers of the same gate, bulk, length and nets before the
   benches read the netlist.

Design-mode runs without the kit's typical resistor and capacitor files
   The corner header of runs outside sign-off named no resistor and capacitor corner at the nominal corner,
   so such runs took the kit's defaults. The header now takes the kit's typical files there and fails where
   a named file is missing.

Bench limits sized for this machine alone
   Every bench's time limit was three times its slowest wall time here, so a machine of the same kind
   running at half the speed could have stopped the model bench at tt (22.3 minutes here against a limit
   of 71). The limits are now at least six times the slowest wall time seen here, three times that of a
   machine twice as slow.

Plots titled schematic
   The tuning, lock and phase-noise plots carried "schematic" in their titles whatever the netlist, so a
   plot of the extracted core was misnamed. The plot scripts and ``make plots`` now take what was
   simulated (``SOURCE=``) for the title.

The pump switched on from its disabled state as the detector started
   The sequencer raised PUMP_EN and PFD_EN in the same cycle at acquire. Until then the pump's sink gate
   is held at ground, its source gate at VDD and its 8 pF replica node floats, so the first pulses ran
   while the replica loop found its level. The release deck run with that timing (``python3
   benches/stage_pump.py --release old`` at tt, schematic) moves the C1 node 129 mV down over the first
   microsecond of acquire with coincident edges, 146 mV beyond the 17 mV that the settled pump gives the
   same edges, and pulls VCTRL to about 0.3 V, a kick of several MHz that the model and the cold start
   never saw. The same run reads a kick of −140 mV at ff_125C_1v71 and −18.5 mV at ss_m40C_1v89. PUMP_EN
   now rises at the start of release with the detector off, so both currents run to dump and the replica
   loop settles under the hold. The same runs with the new timing read −0.39, −0.40 and −0.69 mV, all on
   the kit flip-flops of the earlier detector (commit b2df7b2).

Charge balance of the pulses lost at the default tolerance
   The first release deck read the C1 node's drift with coincident edges as +2.2 mV, -2.4 mV or
   +7.0 mV over ten cycles at tt depending on the tolerance (default, reltol 3e-3, trtol 40), because a
   few femtocoulombs a cycle are left of two pulses of about 250 fC. At reltol 3e-4 it reads 1.39 mV and
   at 1e-4 1.33 mV, and the release deck runs at 3e-4.

Less charge gain from the edge latches
   With the edge latches in the detector the model bench read bandwidth_low at 1.499 MHz at ss_m40C_1v89
   and 1.543 MHz at ff_m40C_1v89, against 1.56 and 1.65 MHz with the kit flip-flops, and the drift
   cases' bandwidths fell by about 4 % as well (sign-off run of commit 2824c90, stopped after the model
   bench). The pump stage reads the charge slope against phase error 2.6 % lower at tt and 1.0 % lower at
   ss_125C_1v71 with the latches, and the model's unity-gain frequencies fell about 4 % at each corner
   read. R1 is 4 % longer (8.06 kΩ), which moves every unity-gain frequency up by about as much and the
   zero down, so the margin rises a little.

Bench limits behind the model bench's new runs
   The model and loop limits had been set at six times the slowest wall time of a sign-off run in the
   working tree (27 and 15 minutes). The clean-clone run of commit 8b0e18d, with the README's two commands
   beside it for 20 minutes, took 32.1 minutes for the model bench at tt, 16.9 for the loop bench, and
   2.4 and 2.2 minutes for a monitor and a spur run, so four limits were under six times their slowest wall
   time. The limits now follow that run: model 193, loop 102, monitor 15 and spur 14 minutes.
