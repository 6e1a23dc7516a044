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
       at the drop that iref makes on rref. It drives vb_core through a PMOS output
       stage.
     - bias_loop at every corner (servo_accuracy, servo_tracking). ``make drive_sweep``
       (outside CI, recorded in doc/review_runs.md): harmonics at tt with the input at
       -1, 0 and +1 dB at 8, 9 and 10 GHz moved P3 by at most 0.54 dB for 1 dB less
       drive, with each half at 3.01 to 3.04 mA. With the balun's bypass at 0.3 pF and
       before the driver was drawn, the supply power at tt read 40.7 mW at 10 GHz with
       the input 1 dB above 0 dBm, over the 40 mW that the specification holds at 0 dBm
       (39.6 mW there); the sweep was not run again since.
   * - R2
     - A 100 ohm match gives 0.22 V a side, so the conduction angle leaves 80 to 90
       degrees and a clipped-cosine model is far off.
     - high
     - The balun steps 100 ohm up so that the core conducts for 82 to 88 degrees at the
       sign-off corners. Its coupling was lowered from 0.85 to 0.83 when a crossing read
       90.16 degrees. The core is four npn13G2 of Nx = 8 a side.
     - core_angle at every corner (row conduction_angle of the core's configuration). The
       model bench fits the pulse exp(x cos phi) with a series resistance to the core's
       I1/Idc and I3/Idc at each corner and meets the transistors within 3 dB at code 8
       (row model_agreement, every corner).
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
     - The CPU time of every configuration is recorded in the README. The RF decks
       hold 40 PSP MOS. The whole CI is over its 210 CPU-minute budget and its time
       aim; see the README and the pending list (cpu_budget).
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
     - tests/logic/sar_ctrl_tb.sv with enable at several phases of clk, run by the
       logic bench (row logic_bench) and by pytest; trim_sweep prints cal_clocks on
       transistors (row calibration_clocks).
   * - R9
     - No reset and no way to load a code.
     - medium
     - rst_n (asynchronous assert, synchronous release) gives code 16 and done 0;
       test_load loads test_code.
     - tests/logic/reset_tb.sv with enable high through reset, run by the logic bench
       (row logic_reset) and by pytest; trim_sweep drives the staircase through
       test_load.
   * - R10
     - Area mismatch changes each half's input admittance and the balun drives the
       halves unequally.
     - medium
     - Tightly coupled balun secondary with its split centre tap bypassed.
     - ``make area_step`` (outside CI, recorded in doc/review_runs.md): a calibration at
       tt with half a's emitter area 5 % larger, on the core's schematic, at 8, 9 and
       10 GHz. Scaled to 7 %, base a is 1.38 to 1.39 % smaller than base b and 0.21
       degree off, over the plan's 1 % in amplitude since the balun's bypass became
       0.3 pF (0.83 to 0.88 % before). The trim takes it out of H2 all the same: the
       runs end at codes 17 and 18 with H2 at least 49.5 dB below H3, against 45.7 dB
       before.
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
       that answers only while cmp_en is high (logic bench, row logic_bench).
       ``make second_calibration`` (outside CI, recorded in doc/review_runs.md):
       benches/recalibration.sp at tt and 9 GHz lowers enable after the first done and
       raises it again; both fixed-seed samples end at the same code twice (17 and 20).
   * - C5
     - enable raised before the RF is present leaves an end code.
     - medium
     - The README's port table requires enable to rise only after rf_in has been at
       full level for the servo's settling time, and to be low at reset release
       otherwise.
     - A documentation rule; no run.

Review of the first transistor-level design
-------------------------------------------

The first whole circuit was reviewed against the specification from its netlists,
benches and the waveforms of a clean-clone CI run. Each finding below gives the
failing case, the fix or the reason for none, and the run that covers it. A row that
names a run not in CI says where its record is.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The servo's two dividers mixed rhigh and rppd, so it aimed at 3.6 mA a half at
       tt, 5 mA at slow_cold and 0.45 mA at fast_hot.
     - high
     - Both servo inputs are 7/8 dividers of one rppd unit (w = 1 um, l = 24 um), the
       reference string a copy of one sense string with its filter resistor. No rhigh
       is left in bias_gen.
     - bias_loop at every corner (rows servo_accuracy and servo_tracking of the
       project). A scratch operating point of sense_resistors and bias_gen with 3 mA
       sinks read both ratios constant over the corners, and the target within
       +/-4 % of iref * rref / rsense (the rref mirror's output resistance).
   * - D2
     - The rounding unit was a quarter code, so the search truncated and landed low.
     - high
     - The rounding unit is one whole unit on side a, and rtrim is 250 ohm, so a code
       step is 1 mV differential and the rounding step half of it.
     - dac_steps (row dac_step of the trim DAC's configuration) prints
       dac_round_step_lsb, 0.51 LSB at tt; calibration at every corner and fin.
   * - D3
     - The trials decided about one code low against the static crossing and the H2
       null.
     - high
     - Static code runs found the current balance and the H2 null within 0.12 code of
       each other, and the decision true to the settled sign. The loss was the DAC's
       quarter-code rounding (D2) and its width-set weights (D11), both mended. See
       the failure notes, "Calibration lands one code off the H2 minimum".
     - trim_sweep (calibration_code_error) and calibration (h2_rejection) at every
       corner; the static code runs are scratch decks recorded in the failure notes.
   * - D4
     - With RF absent the servo drove vb_core above the class-C point, and it needed
       50 ns to recover once RF arrived.
     - high
     - Not mended as proposed. The locked bias_startup row holds the target current
       with RF absent, which a clamp near the RF operating point forbids (a replica
       clamp held 0.046 mA without RF at tt). The servo reaches about 1 V through a
       PMOS output stage and holds 3 mA with and without RF at every corner. Its
       amplifier now slews about four times faster (110 uA tail into 3.8 pF), and a
       MIM from vcc to the output gate holds the output device near off during the
       supply ramp. After a ramp with the LO present the mean half current settles
       within 1 % in 31 ns at tt and 39 and 48 ns at fast_hot and slow_cold (servo_settling
       in the clean-clone CI run of commit cc03d88), above the
       20 ns asked for, because a fixed capacitor cannot set the output gate right at
       every corner (failure notes, "Driver collectors overshoot while the servo
       settles"). Every whole-circuit bench measures or raises enable at 60 ns.
     - startup at every corner with RF absent and present (bias_startup); bias_loop;
       the project's row servo_settling (harmonics, at most 60 ns, every corner and fin).
   * - D5
     - The DAC step settled in 3.7 ns, so the 5 ns staircase read late.
     - medium
     - rtrim 250 ohm, centre-tap MIM 1.2 pF, sense filter 500 ohm. The staircase
       dwells 6 ns on codes 8 to 24 and reads the last 1.5 ns of each code. A 4.5 ns dwell
       still read the sign change 0.06 to 0.1 code late at slow_cold (failure notes,
       "Calibration over one code off at slow_cold"). Codes 0 to 7 and 25 to 31 dwell
       3 ns, and a sign change there, or on code 8, fails the bench. In ``signoff sim`` of
       trim_sweep at slow_cold (both fixed samples) this moved the code error by at most
       0.003 LSB against a uniform 6 ns staircase and took 14 % less CPU time.
     - trim_sweep at every corner (calibration_code_error). The dac_settle bench
       prints the settling of a 16-code step; no row holds it, so CI does not run it.
       Run by hand with ``signoff sim`` at tt, the trim node settled in 3.4 ns and the
       filtered sense nodes in 10.0 ns.
   * - D6
     - The servo's accuracy and tracking were printed but judged by no row.
     - medium
     - Rows servo_accuracy (current_error_pct at most 5) and servo_tracking
       (tracking_error_pct at most 1) in the main configuration.
     - bias_loop at every corner.
   * - D7
     - cmp_out returned to zero 0.5 ns after clk rose, an unconstrained hold margin.
     - medium
     - cmp_out comes from an inverter on one latch node (finding E3 below), so it is low
       through the precharge and holds a high decision for 2.4 ns or more after clk
       rises. The window is measured for the flow's constraint on cmp_out.
     - cmp_hold at every corner (row cmp_hold of the comparator's configuration). The
       flow's constraints (flow/constraint.sdc) give cmp_out a minimum input delay of
       2.43 ns, the least extracted hold window, at fast_hot, and a maximum of 12 ns,
       2 ns after clk falls. The cmp_hold bench also prints when a 3 mV high decision
       becomes valid, 1.24 to 1.33 ns after clk falls. The flow bench times it at the
       slow and fast corners with a 5 % derate (rows flow_setup_slack and
       flow_hold_slack).
   * - D8
     - The core's neutralisation matched one device's Cbc, not a half's.
     - medium
     - 6.1 um MIMs (57 fF) against a half's Cbc of 56 fF at tt.
     - benches/core_isolation.sp, run by hand at tt: 39.6 dB of reverse isolation at
       27 GHz, against 9.3 dB before.
   * - D9
     - A code found at one temperature leaves part of the correction undone at another.
     - medium
     - Not mended: a PTAT trim current is not built. The model bench calibrates its
       mismatch draws at -40 C and runs them at 85 C, and the datasheet quotes the
       result with the advice to calibrate again after a large change of temperature.
     - model at every corner (drift_h2_median_db, drift_h2_p1_db, drift_yield_pct).
   * - D10
     - The driver's collectors reached 1.59 V during calibration and 1.97 V at fast_hot.
     - medium
     - Mended. The output transformer presents 10 to 19 ohm instead of 19 to 29 ohm,
       and the driver runs 8.8 mA a side, so the settled collector peak is 1.42 V at tt
       and 8 GHz. At power-up the driver's replica is held off for about 10 ns by the
       MIM on its PMOS mirror's gate, so the driver starts after the core's start-up
       transient, and the servo no longer overshoots far past its RF bias. In the
       clean-clone CI run of commit cc03d88, vce_max read at most 1.40, 1.41 and
       1.52 V and cal_vce_max 1.41, 1.42 and 1.52 V at tt, slow_cold and fast_hot.
     - vce_max at every corner and fin; the project's row cal_vce_max on the
       calibration run at every corner.
   * - D11
     - The DAC's bit sources were single devices of scaled width.
     - medium
     - Every source is built of identical 0.5 um by 5 um fingers (ng = 2^k), so the
       weights are set by unit counts. One instance a bit keeps the RF decks within
       40 PSP MOS.
     - dac_steps at every corner (row dac_step of the trim DAC's configuration).

Review of the signed-off design
-------------------------------

The design that signed off on every configuration was reviewed again against the
specification, with scratch runs on its own netlists: static code sweeps at slow_cold
and 10 GHz, calibrations on mismatch draws that the project had not used, and the
harmonics deck with the LO switched on after the supply. Each finding below gives the
failing case, the fix or the change that takes it, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - At slow_cold and 10 GHz the average-current balance was not the H2 null. Fixed
       sample 2 read 33.1 dB at code 12 falling to 24.8 dB at code 20, and its
       calibration ended at code 14 (31.8 dB). The same draw calibrated to codes 17, 16
       and 14 at 8, 9 and 10 GHz.
     - high
     - Isolation runs with the core's area draw split by model group (failure notes,
       "H2 floor from the core's base-collector capacitance mismatch") showed that
       neither the drive nor Is made the residue. Each half's Cbc follows its own
       devices' area, the neutralisation MIMs do not, and the difference feeds
       common-mode 3f0 into the bases, where the class C pulses turn it into
       differential 2f0 at right angles to what the trim moves. The Cbc group alone
       left a 31.6 dB floor and moved the balance 1.6 codes from the null. The balun's
       bias bypass is now 0.3 pF, in series resonance with the secondary's common-mode
       inductance near 27 GHz, which cut the bases' common-mode 3f0 from 5.92 to
       2.34 mV and raised the floor of sample 2 from 33.1 to 39.3 dB, with the balance
       and the null within 0.55 code at 8, 9 and 10 GHz. No device was added. The
       review's guess of unequal base drive is shown wrong by the same runs: the
       halves' base swings stayed within 0.12 dB and 0.2 degrees.
     - calibration at every corner, fin and fixed sample (h2_rejection,
       h2_rejection_stretch); scripts/core_isolation.py with benches/core_halves.sp,
       run by hand and recorded in the failure notes; ``make monte_carlo`` (16 draws at
       slow_cold and 10 GHz, doc/review_runs.md).
   * - E2
     - An LO arriving 100 ns after the supply took the driver's collectors to 1.81 V at
       fast_hot and 8 GHz, because without RF the servo holds the core in class A and
       the core saturates when the LO arrives.
     - high
     - The driver's replica is held off while vb_core sits near its class A level, so
       the LO's first periods meet an unbiased driver, and the replica wakes about
       25 ns after the LO, when the servo has brought the core back near its target.
       A faster servo that also sinks was tried first and cannot help: an ideal sink
       that took vb_core to its RF bias within 1 ns still left 1.76 V, and the
       collectors reach 1.57 to 1.60 V within the LO's first nanosecond (failure notes,
       "Driver collectors overshoot when the LO arrives late"). The README's port
       table gives the accepted orders of supply, LO and enable.
     - lo_late at every corner and 8 GHz (project rows lo_late_vce_max and
       lo_late_settling). ``make lo_late_10g`` runs it at 10 GHz, recorded in
       doc/review_runs.md. bias_loop, startup, harmonics and calibration hold their
       rows with the hold-off in place.
   * - E3
     - cmp_out is the latch node itself, balanced against the bench's ideal 5 fF. With
       15 fF on cmp_out, trim_sweep at fast_hot ended 7.1 and 7.5 LSB off.
     - high
     - Each latch node drives an identical inverter (1.5/0.13 um NMOS, 3/0.13 um PMOS)
       and cmp_out comes from the one on out_a, so it keeps its polarity and is low in
       precharge. The dummy MIM is gone. Every bench loads cmp_out with 32.5 fF, the
       routed controller's input pin and wire (5.0 fF at both library corners, from the
       flow bench's reports) and about 150 um of Metal3 between the blocks. The first
       inverters of 0.5/1 um left the latch nodes lighter and read 0.90 mV of offset
       sigma at fast_hot; the larger gates load both nodes alike (failure notes,
       "Controller load on the comparator's latch node").
     - The comparator's configuration with cmp_offset_sigma at every corner over 30
       draws (0.44, 0.38 and 0.73 mV at tt, slow_cold and fast_hot in its own run),
       DRC and LVS of the redrawn block; trim_sweep at every corner with both fixed
       samples and the 32.5 fF load (calibration_code_error).
   * - E4
     - The driver's current is mirrored from one Nx = 1 replica into six Nx = 9
       instances, about 11 % sigma of driver current between parts, against 1.4 mW
       left under 40 mW at tt and 10 GHz.
     - medium
     - Not mended. The six driver instances alone vary about 3.7 % sigma, more than the
       3.3 % that a 3-sigma spread of 10 % allows, so no replica can meet it through a
       plain mirror. A shared 4.65 ohm rppd tail under the driver's emitters, bypassed
       by 6 pF, with its 1:63.5 pair under the replica, cut the spread from 10.7 % to
       2.3 to 2.7 % sigma over the mean, but it took the model's agreement at code 8
       past the specification's 3 dB at every corner in the clean-clone CI of commit
       1c15339, so it was taken out again (failure notes, "Driver current followed its
       own devices' area draws"). Both fixed samples' supply power is now held.
     - driver_bias over 30 draws at every corner (project row driver_bias_spread,
       sigma over mean at most 3.33 %, missed and on ``signoff/pending``);
       supply_power_calibrated, read on the calibration runs of both fixed samples at
       tt and 8, 9 and 10 GHz, with P3 (p3_center_calibrated, p3_band_edges_calibrated)
       and cal_vce_max on the same runs.
   * - E5
     - driver_stability reads 1.0011 at the top of a sweep that runs past 200 GHz,
       where mu tends to 1, and the bench runs without mismatch.
     - low
     - The stability bench reads mu up to 200 GHz only and prints the least below
       150 GHz. Both fixed samples at every corner read 1.0011 to 1.0013, nowhere under
       1, so the neutralisation MIMs were kept. Against the drawn driver's wiring they
       are now 5.1 um, because 5.32 um read mu 0.984 on the extracted driver at the
       crossing of ff transistors with worst-case passives (failure notes, "Drawn driver
       lost P3 and over-neutralised at a crossing"). The margin is about 0.001, the lossless
       limit of the ideal coils and MIMs, and the outer differential mu dips to 1.0065
       at 57.5 GHz at tt, where a Cbc draw would show first (failure notes, "Driver
       stability margin over mismatch"). A 10 fC kick of 1 ps into one driver base with
       the LO off falls at least 51 dB within 2 ns.
     - stability on both fixed samples at every corner (project rows
       driver_stability_samples and driver_stability_below_150ghz) beside the locked
       driver_stability, and the kick in the same bench (project row
       driver_kick_decay, at least 40 dB at 2 ns). The driver's own configuration holds
       driver_stability on its extraction at every corner.
   * - E6
     - ``make demo`` stopped on a fresh clone at the missing core layout, and once
       built it showed tt at 9 GHz, where calibration changes nothing.
     - medium
     - ``make demo`` checks its Python packages and tools first and names what is
       missing, draws and extracts the blocks, and calibrates sample 40001 at tt and
       10 GHz, a draw that starts about one code off. It prints the code after each
       clk edge, the sensed difference at each trial and the spectrum before and after,
       and fails if calibration moves H2 by less than 6 dB.
     - ``make demo``, which ``.ci/run`` runs on its fresh clone with an empty HOME
       before ``make test``; tests/test_calibration_demo.py.
   * - E7
     - The model holds only what the trim removes, so its 100 % calibrated yield at
       slow_cold is not an estimate of the part.
     - high
     - The model carries each half's area draw into its base drive, through the
       balun's impedance and the half's input admittance, and into its Cbc feedback
       from the collectors' f0 and 3f0, which the neutralisation MIMs do not follow
       (failure notes, "Model left out the H2 that the trim cannot remove"). The
       balun, the admittances, the collector and output transfers and the pulse fit
       come from block runs at each corner and at 8, 9 and 10 GHz. Nothing in the model
       is fitted to the Monte Carlo record. At slow_cold and 10 GHz it reads a median
       of 41.3 dB after calibration against the record's 46.25 dB, so it sits on the
       pessimistic side, and 78.98 % of its draws lie under the record's median, outside
       the 28 to 72 % that 16 draws allow (``.ci/run`` of commit af37e1c; the record was
       made on an earlier circuit, and the row is pending).
     - model bench at every corner: model_agreement (9 GHz) and the project row
       model_agreement_10g (one transient that steps the LO from 9 to 10 GHz), the
       agreement at the calibrated code printed, yield at 30 and 40 dB printed at
       8, 9 and 10 GHz, and the project row model_monte_carlo_share at slow_cold
       against ``make monte_carlo`` (16 calibrations, doc/review_runs.md).
   * - X1
     - Driver collector 1.604 V with ff transistors, wcs MIMs, 1.26 V and 10 GHz.
     - low
     - Interstage primary damping 1.3 kohm to 430 ohm, flattening its mode above the band.
     - vce_max at 8, 9 and 10 GHz in runs/crossings.toml (``make crossings``).
   * - X2
     - P3 at 27 GHz -2.63 and -4.42 dBm, tt and slow, 1.14 V, 85 C.
     - high
     - None after three attempts: the drive needed raised tt's supply power past 40 mW.
     - p3_center at both crossings (``make crossings``), pending.
   * - X3
     - P3 at 27 GHz -2.37, -2.16 dBm: slow, 27 C, 1.14, 1.2 V.
     - high
     - None: cause as X2; datasheet and README state it.
     - harmonics, 9 GHz, copy of runs/crossings.toml at 27 C; pending (crossings_p3_hot).
