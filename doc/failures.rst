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

Staircase errors up to 0.3 V on the varactor gates
   The gate bias RC settled in 50 ns to microseconds, much slower than 12 ns staircase steps. Each tuning
   point now starts from its own operating point, and the gate resistor (10 kOhm) and coupling capacitor
   (1.2 pF) settle the gate in about 14 ns.

VCTRL node capacitance read as 6.9 pF
   The start-up transient had not died away when the capacitance was measured. The bench now waits 60 ns
   and removes the baseline current.

Unit-current amplifier out of headroom
   A follower output stage saturated. The amplifier now drives a PMOS directly.

Hot start-up margin (open)
   At ss_125C_1v71, band 15, the loaded tank's Rp is 148 Ohm and gm·Rp/2 is 1.27, so the tank grows with a
   time constant of about 3 ns and the 10 ns tuning points read it as dead. About 1.6 times the pair's gm
   is needed.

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

Loop model
----------

Missing last edge
   The edge-by-edge simulation stopped when no event was pending, so the last divider edge was never
   found. An end-of-run event now bounds the integration.

Benches
-------

Deck parameters ignored
   A deck's own ``.param`` defaults came after the values composed by the bench script and overrode them.
   The defaults were removed from the decks.
