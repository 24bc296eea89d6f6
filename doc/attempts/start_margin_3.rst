gm·Rp/2 at band 15, third attempt: the tail's reference against the loop's step response
=========================================================================================

What was tried
--------------

The second attempt met gm·Rp/2 with six units in ``xmnbias`` (60 µA). The whole sign-off run of commit
294bbdd on that bias then failed step_response at ff_m40C_1v89: the ten transistor cycles drifted up to
4.0 ps from their model, 20.2 % of the 20 ps step, against 12.5 % on the core as drawn before the tank
sheets. The loop bench was run again at ff_m40C_1v89 with five and five and a half units, and with six
units twice more: once with the compensation feeds back on VB_TEMP (the follower's output left unloaded,
in schematic and extracted netlist alike) and once with the coil's path resistance back at the strap's
0.0689 Ohm. The oscillator bench was run with five and a half units at the hot corners.

Figures and runs
----------------

Loop bench at ff_m40C_1v89 (``signoff sim signoff/giatank.toml loop``, extracted core of commit 294bbdd,
each variant in a worktree of its own):

.. list-table::
   :header-rows: 1

   * - Variant
     - trim
     - held creep (ps)
     - step_error_transistor_pct
   * - six units (sign-off run)
     - 2
     - 7.64
     - 20.20
   * - five units
     - 1
     - 6.59
     - 19.49
   * - five and a half units
     - 1
     - 7.55
     - 21.03
   * - six units, feeds on VB_TEMP
     - 2
     - 7.73
     - 19.80
   * - six units, coil path 0.0689 Ohm
     - 2
     - 5.76
     - 21.42

With five and a half units the oscillator bench read gm_rp_half_min 2.000 at ff_125C_1v71 and 2.021 at
ss_125C_1v71.

In every run the transistor cycles lag their model by a ramp of about 0.8 ps a cycle while the phase error
is near +30 ps, and the difference then stays constant after the reference's step. A finer tuning sweep
of band 9 at ff_m40C_1v89 (fourteen points, 0.05 V apart) gives a local Kvco at the lock within 2 % of
the model's spline, so the model's tuning table is not the cause.

Result
------

The step response at ff_m40C_1v89 sits at 20 ± 1.5 % on the sheet-drawn core whatever the tail current,
the compensation feed or the coil's path resistance, so the tail's reference is not what moves it, and the
cause is not found. With five units the drift rows fail instead: the clean-clone run of commit 08564c8
read drift_offset 0.463 V at ff_125C_1v71 against 0.45 V (0.437 V with six units). The tail's reference
stays at six units, where gm·Rp/2, the drift rows and every other row hold and step_response at
ff_m40C_1v89 reads 20.2 %, a failure of the locked row that CI reports.
