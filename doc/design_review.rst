Design review
=============

The plan was reviewed before design work, and reviewed again from the specification
and plan alone. Each finding below gives the failing case, its severity, the fix that is
in the design, and the test or run that shows it. A run named here is a bench of
``signoff/saptrim_tripler.toml`` (``signoff run`` in CI), or a pytest test. Where the
covering run is not built yet, the row says so, and the item is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With a fixed base bias, a 1 dB drop of drive or a corner moves the class-C
       current, and with it P3, by several dB.
     - high
     - A common-mode servo in bias_gen holds the mean of the halves' average currents
       at the drop that iref makes on rref. It drives vb_core through a follower.
     - harmonics at every corner and fin prints the sense drops (drop_a_mv, drop_b_mv);
       bias_loop at every corner prints current_error_pct. The drive sweep at 0 and
       +/-1 dB is not run yet.
   * - R2
     - A 100 ohm match gives 0.22 V a side, so the conduction angle leaves 80 to 90
       degrees and a clipped-cosine model is far off.
     - high
     - The balun steps 100 ohm up so that each base swings 0.36 to 0.41 V over 7.6 to
       10.4 GHz. The core is four npn13G2 of Nx = 8 a side.
     - A scratch sweep of the core alone with ideal 0.35 V drive gave I3/Idc of 1.26 at
       2.2 mA and 1.11 at 5.3 mA a half, about 81 to 92 degrees; it is not a bench yet.
       The model is not built yet.
   * - R3
     - Single-tuned networks lose 6 dB at the band edges.
     - high
     - Double-tuned interstage and output transformers with coils of Q 12.
     - harmonics at fin 8 and 10 GHz at every corner (p3_band_edges).
   * - R4
     - Near-zero current at slow_cold stalls the self-heating model and a transient
       operating point leaves the latch at mid-rail.
     - high
     - Without RF the servo holds the core at its target current, far from zero.
       The latch is precharged while cmp_en is low.
     - Every whole-circuit bench at slow_cold (harmonics, calibration, trim_sweep,
       bias_loop); sign-off voids a run that falls back to a transient operating point.
   * - R5
     - Decks with many PSP MOS make CI run for hours.
     - high
     - Both H2 windows sit inside one calibration transient; the function rows share
       its runs.
     - The CPU time of every bench is recorded in the README. The RF decks hold 47
       MOS, over the plan's 40, and the whole CI is over its 210 CPU-minute budget;
       see the README.
   * - R6
     - One LSB moves the sensed difference by less than three times the offset.
     - medium
     - Comparator with a 400 um2 input pair (about 0.5 mV sigma alone), LSB of 1 mV of
       base bias at 3 mA a half.
     - offset (30 samples at tt) and trim_sweep (step_mv_per_lsb, step_mean_mv_per_lsb).
   * - R7
     - A truncating SAR leaves up to a whole LSB of residual.
     - medium
     - A rounding unit sinks half an LSB from side a during the trials.
     - calibration at every corner and fin, both seeds (h2_rejection).
   * - R8
     - done lands on edge 8 or later.
     - medium
     - Code 16 is the MSB trial, the search starts on edge 2, done rises on edge 7.
     - tests/logic/sar_ctrl_tb.sv with enable at several phases of clk (pytest);
       trim_sweep prints cal_clocks on transistors.
   * - R9
     - No reset and no way to load a code.
     - medium
     - rst_n (asynchronous assert, synchronous release) gives code 16 and done 0;
       test_load loads test_code.
     - tests/logic/reset_tb.sv with enable high through reset (pytest); trim_sweep
       drives the staircase through test_load.
   * - R10
     - Area mismatch changes each half's input admittance and the balun drives the
       halves unequally.
     - medium
     - Tightly coupled balun secondary with its split centre tap bypassed.
     - Not run yet: the core run with a 5 % area step on one side.
   * - C1
     - The replica with a beta helper needs 1.5 V or more at iref, which an ideal bench
       source hides.
     - high
     - iref is now a diode-connected NMOS, about 0.7 V. Every bench feeds iref from a
       source limited to vcc - 0.15 V and fails the run if the pin goes higher.
     - The compliance check in every deck and in benches/stability.py (iref_pin_max).
   * - C2
     - A servo clamped within tens of mV rests at its lower clamp with RF on, and the
       overshoot row cannot see it.
     - high
     - The servo moves vb_core over the follower's whole range.
     - bias_loop prints current_error_pct and step_tracking_pct at every corner.
   * - C3
     - The stability bench cannot see a common-mode oscillation of the neutralised
       driver.
     - high
     - A second .sp run at the driver's bases and collectors reports the common-mode
       mu; a damping resistor sits in the interstage secondary's centre tap.
     - stability prints mu_cc_inner_min, and mu_min is the least of all runs.
   * - C4
     - A second calibration runs with the comparator off.
     - medium
     - done falls and cmp_en rises at the start of every calibration.
     - tests/logic/sar_ctrl_tb.sv runs a second calibration with a comparator model
       that answers only while cmp_en is high. The run on transistors is not built yet.
   * - C5
     - enable raised before the RF is present leaves an end code.
     - medium
     - The README's port table requires enable to rise only after rf_in has been at
       full level for the servo's settling time, and to be low at reset release
       otherwise.
     - A documentation rule; no run.
