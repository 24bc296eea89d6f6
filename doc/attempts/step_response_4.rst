step_response, fourth attempt: the transistor loop deck at a tighter tolerance
==============================================================================

What was tried
--------------

The fitted settling deck runs at reltol 1e-4, while the whole-transistor loop deck runs at ngspice's default
of 1e-3. On the fitted deck at tt_27C_1v80 (its 138-cycle settling run from commit ae02234), 1e-3 moved the
locked error from 3.96 ps to −1.82 ps and the settling trace by up to 6.8 ps, 3e-4 moved it by up to
1.8 ps, and 1e-5 stayed within 0.22 ps of 1e-4 over the first 300 ns. The detector and pump on transistors
therefore need about 1e-4 to resolve the charge of a few picoseconds of error, and the transistor loop deck
might carry a numerical offset of the same size. The loop deck and the held-tank deck were run at 1e-4.

Figure and run
--------------

Loop bench at tt_27C_1v80 (`signoff sim signoff/giatank.toml loop`, a copy of commit d7b77e7 with both
decks at reltol 1e-4, schematic, outside CI): step_error_transistor_pct 30.4 % against 28.5 % at the
default tolerance on the same commit; held_creep_ps 4.07 against 3.32; the held tank ran 0.93 MHz faster
at the same VCTRL, since the trapezoidal rule's frequency error falls with the tolerance. The whole deck's
runs took 1.5 times as long (ten cycles 393 CPU-seconds against 237).

Why it missed
-------------

The tolerance is not what separates the transistor cycles from the model. The cause named in the third
attempt (the detector's delay following the FB edge rate) stands, and the loop deck stays at the default
tolerance, which the oscillator bench's tables share.
