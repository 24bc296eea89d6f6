Logic
=====

The logic (``rtl/``) calibrates the loop at every start, watches its lock and measures the oscillator
frequency. Every register runs on REF (100 MHz) except the twelve phase counters of the monitor, which
run on the divider phases P0 to P11. The top module is ``giatank_logic``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - REF
     - in
     - 1
     - reference clock
   * - RST_N
     - in
     - 1
     - asynchronous reset, active low, released on REF through two flip-flops
   * - EN
     - in
     - 1
     - IP enable, through two flip-flops
   * - ADDR, WDATA, WE
     - in
     - 4, 16, 1
     - register write, sampled on REF
   * - RDATA
     - out
     - 16
     - register read of ADDR
   * - LOCK
     - out
     - 1
     - the loop is locked
   * - CAL_FAIL
     - out
     - 1
     - calibration failed; held until EN falls, RST_N, RECAL or a new start
   * - P
     - in
     - 12
     - divider phases P0 to P11
   * - LOCKWIN
     - in
     - 1
     - the detector's phase-window flag, through two flip-flops
   * - OSC_EN, START
     - out
     - 1, 1
     - bias and oscillator enable, and the bias block's start step
   * - PFD_EN, PUMP_EN
     - out
     - 1, 1
     - detector and pump enable
   * - BAND, TRIM
     - out
     - 4, 3
     - bank code (BAND[3:2] also sets the pump's coarse scale) and pump trim
   * - SEL, HOLD
     - out
     - 2, 1
     - hold tap (00 V_mid, 01 V_lo, 10 V_hi) and hold enable

After reset every output is low except BAND (8) and TRIM (3).

Start-up sequence
-----------------

The sequence starts when EN and CTRL.RUN are both high.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Time
     - What the logic does
   * - start
     - 100
     - 1.0 µs
     - OSC_EN and START high, the hold at V_mid, band 8; the bias taps settle
   * - band search
     - 4 × 44
     - 1.76 µs
     - binary search over the 16 codes at V_mid, 32-cycle counts
   * - final pair
     - 2 × 140
     - 2.8 µs
     - the bracketing pair (k, k+1) recounted over 128 cycles; the nearer to the goal is kept
   * - trim
     - 2 × 290
     - 5.8 µs
     - 256-cycle counts at V_lo and at V_hi; ΔN sets the trim code
   * - release
     - 350
     - 3.5 µs
     - PUMP_EN rises with the detector still off, so both currents run to dump and the pump's replica
       loop settles while the hold keeps V_mid and C1 follows VCTRL through R1; then HOLD falls and
       PFD_EN rises
   * - acquire
     - ≤ 500
     - ≤ 5 µs
     - lock once LOCKWIN has stayed low for 64 cycles and a 32-cycle count is within ±1 of 384

Each counting step settles for 8 cycles (30 in the trim, for the hold), counts, and then waits 4 cycles
for the capture. Every trial of the band search keeps its code and count. A trial whose count reaches
the goal (384 in 32 cycles, 2.400 GHz) moves the search to higher codes, since frequency falls as the
code rises. After four trials the search has found k, the highest code still at or above the goal. The
pair k and k+1 is recounted and the code whose count lies nearer the goal (1536) is kept, k on a tie.
Code 15 is taken without a recount when every trial lies above the goal, and code 0 is kept when its
own recount lies below it.

The trim code k (0 to 7) is the one for which ΔN·F·(25 + k) / (16·(32 − k)) lies nearest TARGET, where
ΔN is the V_hi count less the V_lo count and F is 16, 19, 22 or 25 for BAND[3:2]. The comparison is
exact, in integers, and a tie goes to the lower code. When the best code is 0 or 7 and TARGET lies
beyond it, STATUS.TRIM_SAT is set and the end code is used. The trim is not a failure.

CAL_FAIL rises when the chosen band is 0 and its V_hi count lies below the goal, or the chosen band is
15 and its V_lo count lies above it, so the target is outside the bank's reach. It also rises when
acquisition times out for the second time; the first time-out repeats the calibration from the band
search and sets STATUS.RETRIED. After CAL_FAIL the pump and detector stay off and the hold keeps V_mid.

Lock and its loss
-----------------

While locked the logic counts 32-cycle windows back to back and keeps the LOCKWIN flags of the last 64
cycles. Lock is lost when 4 or more of them are high, or when a count differs from 384 by 3 or more.
LOCK then falls and calibration starts again from the band search, with one retry allowed as before.

Frequency monitor
-----------------

Each phase clocks its own 10-bit Gray counter. Each count passes two flip-flops on REF, and the
increments of the twelve counters are summed over a window of 32, 128 or 256 cycles. The sum is f·T/2
per cycle, 384 at 2.400 GHz in 32 cycles (6.25 MHz a count) and 3072 in 256 cycles (781 kHz a count).
The result is ready exactly W + 1 cycles after the window is opened and covers the phase edges of the
cycles from two before the opening to W − 3 after it.

Test and manual modes
---------------------

With CTRL.TEST set when calibration begins, the logic counts every band at V_mid for 256 cycles (268
cycles a band with settling and capture) and writes the counts to the band table. STATUS.TABLE_DONE
then rises and the hold keeps V_mid with the pump off until TEST is cleared, when a normal calibration
follows. With CTRL.MANUAL set, the BAND and TRIM registers are used directly and the sequence goes from
the start step to release and acquisition.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0
     - CTRL
     - 0 RUN, 1 TEST, 2 RECAL, 3 MANUAL
     - 0x0001
     - RW, RECAL reads 0
     - RUN with EN runs the IP; writing RECAL restarts calibration and clears CAL_FAIL
   * - 1
     - STATUS
     - 0 LOCK, 1 CAL_FAIL, 2 TRIM_SAT, 3 TABLE_DONE, 4 RETRIED, 11:8 STATE
     - 0
     - RO
     - STATE: 0 idle, 1 start, 2 search, 3 pair, 4 trim, 5 release, 6 acquire, 7 locked, 8 table,
       9 failed
   * - 2
     - BAND
     - 3:0
     - 8
     - RW
     - read: the band in use; write: the manual band
   * - 3
     - TRIM
     - 2:0
     - 3
     - RW
     - read: the trim in use; write: the manual trim
   * - 4
     - COUNT
     - 15:0
     - 0
     - RO
     - the latest window's count
   * - 5
     - TABLE_INDEX
     - 3:0
     - 0
     - RW
     - the band table entry shown at TABLE_DATA
   * - 6
     - TABLE_DATA
     - 15:0
     - 0
     - RO
     - 256-cycle count of band TABLE_INDEX at V_mid
   * - 7
     - TARGET
     - 7:0
     - 63
     - RW
     - trim target
   * - 8
     - DELTA
     - 15:0
     - 0
     - RO
     - the last trim's ΔN
   * - 9
     - SEARCH
     - 15:0
     - 0
     - RO
     - the codes of the four search trials, trial 0 in bits 3:0
   * - 10 to 13
     - SEARCH_COUNT0 to 3
     - 8:0
     - 0
     - RO
     - the 32-cycle count of each search trial

Other addresses read 0.

Checks
------

``make lint`` runs ``verilator --lint-only -Wall`` and yosys with ``read_slang`` on ``rtl/``, and
``make build`` runs it. The logic bench and the Icarus reset test are described in the bench methods.
