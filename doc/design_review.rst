=====================
majvtx design review
=====================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
gives the failing case, its severity, the fix taken into the design, and the test or run that
covers it. A finding whose test is not built yet names the pending row that says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A mirror-loaded first stage leaves the loop pair in triode after a 300 mV dose shift, so
       the gain row fails.
     - high
     - Both amplifiers fold the NMOS pair into PMOS current sources (mvx_ota), so the pair's
       drains sit one VDSsat below VDDA whatever the PMOS threshold.
     - Bench gain prints pair_headroom_fresh_mv and pair_headroom_dosed_mv at every corner, held
       above zero by the project's row pair_headroom. Bench pm also runs after the shift (rows
       pm_loop_dosed and pm_buffer_dosed).
   * - DR2
     - With VDD off, the level shifters' inputs sit at 0 V and a latch can release the sensor
       during irradiation.
     - high
     - mvx_vddok, a detector in the VDDA domain, forces every mvx_ls to its power-down state
       while VDD is absent.
     - Bench wakeup starts with VDDA up and VDD off, and rows idda_pd and pd_grounded take the
       worst of windows with VDD off and on.
   * - DR3
     - A gate starting at 0 V crawls up by VDDA - \|VT\| and wake-up takes 33 to 63 us.
     - high
     - START also closes switches from the sensor's source to its gate and drain (mvx_sw) and
       turns the loop amplifier's output NMOS off, so the loop slews the gate down by \|VT\|
       only. The sensor has 253 um2 of gate. The drain switch was added when the gate's step was
       seen to push the drain above the well (design failure notes, section 5).
     - Bench wakeup prints t_gate_fresh_us and t_gate_dosed_us at every corner.
   * - DR4
     - A fit in place reads the sink's current with the sensor's and returns a wrong VT.
     - high
     - The reference \|VT\| comes from a second mvx_array in the same run, swept alone.
       mvx_phit hangs from VDDA, never from the sensor's source.
     - Benches error, gain, wakeup, trim and drift fit the second instance. Bench error prints
       n and vds_over_phit. The fit's tests refuse a curve with a 0.77 uA offset.
   * - DR5
     - In weak inversion alone, IS and VT trade against each other and VT can be 25 mV off.
     - medium
     - The fit uses if from 0.1 to 30 and refuses a curve that does not reach a decade either
       side of if = 3, or a VT uncertainty above 0.5 mV.
     - tests/test_uicm.py: weak-only and strong-only curves are refused. The doubled-IS fault
       fails test_recovers_is.
   * - DR6
     - Settling judged against the value at READY passes by construction.
     - medium
     - EN is held 100 us after READY and the final value is the mean of its last 10 us.
     - Bench wakeup. Departure: a half-strength start-up no longer drives ready_margin_us below
       0, because READY now waits for ANALOG_OK, which needs the reference's comparator to see the
       loop running (RV10); a weak start-up delays READY in place of marking a wrong reading. The
       start-up faults that stand in are startup_sense_gp_only (the start-up senses GP alone) and
       startup_release_early (the comparator's sense mirror ten times its width), both aimed at
       row startup. With the comparator's hysteresis each holds the kick off after GC is pulled
       up, so the reference restarts late (signoff sim of bench startup on patched copies of
       commit aadbdd7: start_us 26.7 to 50 us with the first, 33.3 us at ss_cold with the second).
   * - DR7
     - AC analysis finds the self-biased reference's zero-current point.
     - medium
     - Bench pm pins every node with nodesets from a settled transient.
     - Bench pm prints iref_ua, iref_tran_ua and iref_error_pct, held within 2 % by the
       project's row pm_iref.
   * - DR8
     - A slope factor of 1.3 understates every error coefficient.
     - medium
     - Budgets use n = 1.5. The fit gives 1.50 for the sensor at tt (bench error at tt, signoff sim at the five corners).
     - Bench error prints n at every corner, and row error_sigma runs 50 samples at tt.
   * - DR9
     - The ADC's switch kicks VOUT by about 2.5 V while READY is high.
     - medium
     - The datasheet gives the recovery as the ADC's least acquisition time.
     - Bench sample closes 2 pF precharged to VSS, then to VDDA, onto VOUT through 1 kOhm one
       cycle after READY, and prints recovery_us, overshoot_mv and isink_change_pct. The
       project's row sample_recovery holds recovery_us at 10 us or less at every corner.
   * - DR10
     - A 2.5 % trim step and a 0.05 mV/C drift target do not fit a +-3 mV trimmed error.
     - medium
     - TRIM[5:0] switches binary NMOS copies of 1.22 % each onto a fixed 61 % of the sink, so
       code 32 is the untrimmed state and the range is -39 % to +38 %.
     - Benches trim and drift at every corner, stretch rows.

2 Cases from a second review
============================

A second reading of the plan raised five more cases. Each is kept below with its state.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 28

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R2.1
     - Power-down is measured only before the first read, so a reference that never switches
       off passes.
     - Bench wakeup measures two more windows after EN falls and a 20 us discharge, with VDD
       present and then off. The rows take the worst of the four windows.
     - Rows idda_pd and pd_grounded.
   * - R2.2
     - VREF stays near VDDA in sleep, so the loop pair is irradiated with 0 V on one gate and
       3.3 V on the other.
     - mvx_phit opens its supply switch and grounds VREF and its gate line in power-down.
     - Bench wakeup prints pd_vref_mv, held below 1 mV by the project's row pd_vref.
   * - R2.3
     - READY timing is never checked on an irradiated part.
     - Bench wakeup runs at the fresh threshold and after the 300 mV shift and reports the
       worst settling time, READY margin and read error.
     - Rows wakeup, ready_after_settle and function.
   * - R2.4
     - A low trim code slows the amplifiers until READY comes before VOUT has settled.
     - The trim acts on the sink alone. IB_PHIT, IB_OTA and IB_BUF are untrimmed copies.
     - Bench wakeup_codes runs codes 0 and 63 at ss_cold (project row wakeup_codes).
   * - R2.5
     - The sequencer has no defined state if VDD returns with EN already high.
     - EN must be low while VDD rises and for 10 us after VDD is in range. The rule is in the
       pin table of the datasheet, and the real-number model prints a message and makes VOUT
       unknown and READY x when EN breaks it, or when VDD or VDDA leaves its range with EN
       high, until EN falls with both supplies in range.
     - Bench seq (row sequencer) raises EN 4 to 5 us after VDD enters its range and drops VDD
       with EN high before and after READY, and checks the message, the unknown outputs and the
       next reading.

3 Cases from the review of the first macro
==========================================

The netlists, benches and waveforms of the first whole macro were read, and its 50-sample error
run was repeated at tt. Each case below gives the failing case, its severity, the fix and the test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - error_sigma had no margin (4.68 mV on 49 samples, signoff sim of commit 909f211) and one sample never ran. The loop
       mirror's ratio, the loop amplifier's offset and the buffer's offset led the sum.
     - high
     - The loop mirror of mvx_ref has fingers of 4 um by 10 um in place of 1 um by 10 um, and
       every PMOS mirror device of mvx_ota is two 10 um devices in series, since in strong
       inversion only length lowers a source's offset at the input. A larger pair was tried and
       dropped (RV5).
     - Row error_sigma, 50 samples at tt. Bench error prints vds_over_phit, buffer_offset_mv
       and isink_over_is for every sample.
   * - RV2
     - The reference's kick was about forty times its settled current, the simulator stalled on
       its edge in some samples, and nothing restarted a reference that fell to zero after
       START.
     - high
     - The start-up is armed while REL_H is high. A 1 um by 50 um PMOS sources about 1.4 uA
       into DP until copies of M2 and M3 in series, mirrored up 72 times, take it to VSS at
       about a quarter of the settled current. The stalls were a NaN of the PSP model after a
       node snapped within one time step (design failure notes, section 12). The level
       shifters' enable, the detector's trigger and its buffer now switch over tens to hundreds
       of nanoseconds, and the fixtures power up as the pin rules ask.
     - Row startup at every corner, with a second case in bench startup that pulls GC to VDDA for
       1 us through 1 kOhm 20 us after START. The 50-sample error run needs no retry.
   * - RV3
     - VDD lost during a reading left the sensor biased for 261 us at tt and 303 us at ss_cold (as
       read from the waveforms of the first macro in the review).
     - high
     - mvx_vddok takes REL_H. While the macro is released, a mirror of the detector's own bias
       adds 40 to 90 nA of pull-up on its input and a wide NMOS on VDD adds pull-down, so the
       detector forces power-down within 6.4 us of VDD leaving its range (bench
       vddloss, sign-off run of commit 289bce2). Both paths are open in
       power-down.
     - Bench vddloss at every corner prints vdd_loss_us and idda_loss_peak_ua, with the
       project's row vdd_loss (at most 10 us).
   * - RV4
     - The core was wired twice, in mvx_analog and in the benches' fixture, and startup and pm
       drove its controls from 1 kOhm sources.
     - medium
     - One subcircuit, mvx_core, holds the core. mvx_analog and every bench use it, and startup,
       pm and sample drive it through mvx_vddok and mvx_ls. Its sensor gate, drain and the
       buffer's output each come out as two ports, which mvx_analog joins and a bench can break.
     - Benches startup, pm and sample.
   * - RV5
     - The buffer's phase margin of 58.4 degrees at ff_hot on the schematic (signoff sim at the five corners of
       commit 909f211) left little for the
       drawn pair and the ADC's switch.
     - medium
     - The nulling resistor of mvx_ota grew from 50 um to 65 um of rhigh, which raised the
       buffer's worst margin on the extracted core from 57.9 to 64.6 degrees (bench pm at ff_hot,
       the latter in the sign-off run of commit 289bce2). The pair
       is drawn and extracted in every bench. A pair of twice the area was tried for RV1 and cost
       the buffer 8 degrees at ff_hot (bench pm on the schematic, 49.8 degrees), so it was kept at 160 um2 a device.
     - Row pm_buffer at every corner on the extracted core. Bench sample prints overshoot_mv.
   * - RV6
     - VOUT's noise is not known.
     - medium
     - Bench noise runs .noise at the operating point of the settled core, pinned by nodesets,
       and integrates VOUT's noise from 1 Hz to 10 MHz. ngspice's own device totals disagreed
       with the devices' spectra, so the bench integrates each spectrum itself and checks the
       sum against ngspice's total. Both nulling resistors show their noise. The datasheet
       states the figure as an estimate from .noise.
     - Bench noise at the five corners, run by make figures outside CI, with no row, since the
       specification gives no noise limit.
   * - RV7
     - benches/blocks/ holds three plain decks that nothing runs.
     - low
     - make blocks runs the decks of the level shifter, the sensor switches and the VDD detector
       at tt through benches/blocks.toml. The detector's deck had REL_H tied to VSS, so its
       released path was never run. It now drives REL_H from a shifted RELEASE, as mvx_analog
       does.
     - make blocks, outside CI, with its figures in the results record.
   * - RV8
     - VDDA draws a short current spike when the detector frees the level shifters as VDD comes
       up.
     - low
     - None. Slower edges in the detector and the shifters lowered the peak but not the charge,
       which is the charge of VDDOK_H, the shifters' enable nodes and the latches that flip, and
       at code 63 the slower latches fought longer and drew more. The datasheet states the peak
       and the charge.
     - Bench vddup at the five corners, run by make figures outside CI, at trim code 63, where
       each high bit adds one flipping latch.

   * - RV9
     - The reference's start had no margin under mismatch: start_disturbed_us of 31.83 us on one of
       four samples at fs_hot, and 29.83 us at sf with 85 C, VDDA 3.0 V and VDD 1.32 V. About
       12 pF of loop mirror gate hung on DP, fed by about 90 nA.
     - high
     - A follower drives the loop mirror's gate line, so DP carries only drains and 1 pF. 2 pF on
       GC damps the take-off. A comparator switches the 1.4 uA kick off once the loop runs, in
       place of shunting it to VSS for the whole reading, and HOLD_H pulls the loop amplifier's
       bias on during START (design failure notes, sections 23 to 26).
     - Row startup at every corner and the project's row startup_mismatch, 20 samples at fs_hot
       that must each hold. make crossings runs bench startup at the five crossings. The figures
       are in the results record. The planted faults startup_sense_gp_only and
       startup_release_early guard the comparator's sensing and threshold through row startup.
       startup_divert_narrow (the sense mirror a tenth of its width) is aimed at row
       startup_once, which would see a kick that never switches off, but the comparator's
       hysteresis latches the weak mirror once the kick has driven the loop above its settled
       current, and the macro then reads correctly, so it is listed as a miss (RV23).
   * - RV10
     - VDDA ramping over 10 us with EN high, ending about 10 us before READY, left VOUT 1.37 V
       wrong at READY, because READY counted clock edges only.
     - high
     - mvx_aok drives the sequencer's new input ANALOG_OK high while VDDA is above its detector's
       threshold and the reference's comparator (RUN_H) sees it running, and shifts it down to
       VDD with no latch, so it reads low with either supply off. The sequencer holds START and
       clears its count while the synchronised ANALOG_OK is low.
     - Bench vddalate at every corner with the project's row vdda_late (VOUT at READY within 1 mV
       of its settled value, for ramps ending 15 us and 35 us after EN), and the planted fault
       seq_ok_ignored, which fails that row (1978 mV at tt in a scratch run of the patched
       commit 16e02a0) and is caught in the sign-off by row sequencer, whose bench runs in
       seconds. The sequencer's testbench, the seq bench and the reset
       test cover ANALOG_OK on the RTL and the model, and the flow constrains it.
   * - RV11
     - The VDDA peak when VDD is lost was stated for one phase only.
     - low
     - None in the circuit. Bench vddphase loses VDD in each phase of a reading and the datasheet
       gives the 50 ns and 1 us peaks for each.
     - Bench vddphase at the five corners, make figures, outside CI.
   * - RV12
     - The model shipped tt parameters only, had no VDDA term, printed misuse without a
       severity, left VOUT NaN with EN low and VDDA out of range, and failed Verilator's lint.
     - medium
     - The model reads a corner's parameter file (model/params, written by bench model), has the
       term K_VDDA, uses $error and $warning, drives VOUT to 0 V with EN low whatever the
       supplies, and lints clean. Under Verilator READY reads low during a violation, as the
       datasheet states.
     - Rows model and model_vdda (a third VDDA) at every corner, make lint in CI, and the seq
       bench's check of each message's severity.
   * - RV13
     - No figure was given for a VDDA step while READY is high.
     - low
     - None in the circuit. Bench supply steps VDDA by 100 mV in 1 us each way and the datasheet
       gives the peak, recovery and settled shift.
     - Bench supply at the five corners, make figures, outside CI.
   * - RV14
     - The datasheet gave the ADC kick's overshoot as up to 0.20 V where the bench saw 205 mV.
     - low
     - Bench sample prints the largest excursion for each precharge, and the datasheet gives the
       measured figures.
     - Bench sample at every corner in the sign-off run (row sample_recovery).
   * - RV21
     - Tried as a new user would, the documents contradicted themselves. Bench sample's kick
       came from a fixed READY 42 us after RELEASE and a START of 1 us, about 4 us before the
       sequencer's READY. The datasheet's fault table left out startup_release_early. Benches
       noise and vddup were said to run in the sign-off, their datasheet figures came from an
       older release, `make corners` was cited but no longer existed, benches/crossings.toml
       counted four crossings of five, the datasheet's plots were said to come from the sign-off
       run, doc/failures.md kept a drift stall in signoff/pending and retries as a fallback that
       were both gone, and mvx_vddok and doc/failures.md gave different margins for the released
       threshold. The README left out the macro's views, the area drawn, VDD's current and where
       make sim writes. The model stayed silent when TRIM changed with EN high, and read an
       undriven TRIM as code 0.
     - low
     - Bench sample runs the whole macro with its sequencer in d_cosim, and a flop clocked by CLK
       closes the ADC switch on the first CLK rise after READY. Bench wakeup reads the macro's
       own VDD current. The model gives a $warning for each TRIM misuse. Each document was
       corrected, its figures taken again from runs of this release that it names (make figures,
       make plots, make blocks at the five corners), and the README gained the views, the area
       and the supply currents.
     - Bench sample at every corner in the sign-off (row sample_recovery, figure
       kick_after_ready_us); bench wakeup's idd_active_ua and idd_pd_na; the seq bench's case i;
       the block deck of mvx_vddok at the five corners for the margin (rel_margin_mv); make
       figures for noise, vddup, supply and vddphase.
   * - RV22
     - ANALOG_OK tripped far below VDDA's range. The VGS-stack detector rose at 2.41 to 2.81 V
       over corners and mismatch and fell 90 to 160 mV lower, so READY rose with VDDA at 2.6 V
       and VOUT 729 mV off, rose on a 10 mV/us ramp with VDDA - VOUT 4.95 mV off, and stayed
       high through a dip to 2.8 V with VDDA - VOUT up to 288 mV off. ANALOG_OK also pulsed high
       at 2.08 V on a ramp from 0 V.
     - high
     - mvx_aok became a supply monitor: a bandgap core on the vertical PNP, an rhigh divider
       switched off in power-down, a comparator with about 40 mV of hysteresis, and a slope
       detector (3.5 pF into a diode, with a current window of equal units) that holds
       ANALOG_OK low while VDDA moves faster than about 1 mV/us either way. READY now falls at
       once with ANALOG_OK and sets only through the synchroniser. The lowest VDDA at which a
       reading holds within 1 mV on a 1 mV/us fall was measured first, 2.797 V at the crossing
       ff_wcs (2.763 V over the five corners), and is the lower bound of both trips.
     - Bench vddrange at every corner with the project's rows ready_error, vdda_ready_min and
       ready_fall; bench monitor (the cell's block deck) with rows monitor_rise and
       monitor_fall at every corner and on 10 mismatch samples at ff_hot; the planted fault
       monitor_divider_long, caught by row monitor_fall; the sequencer's testbench and reset
       test, and the seq bench's cases of the model's trips and slope term.
   * - RV23
     - The start-up comparator had no hysteresis and KS waited at VSS, so RUN_H rose at the
       release, fell and rose again in every wake-up, ANALOG_OK pulsed for 0.3 to 0.5 us, and with
       the sense mirror at a tenth of its width the kick switched on and off while the macro read.
     - medium
     - KS waits at VDDA in power-down, and a mirror leg switched by RUN_H quadruples the
       comparator's pull-down once RUN_H is high, so the kick returns only when the sense current
       falls near zero. The sense mirror is drawn at 1 um length so that it lets go within a microsecond of
       a collapse (design failure notes, section 35).
     - The project's row startup_once on bench startup at every corner: RUN_H rises exactly once
       in each start (cold, restart, and after GC is pulled up). Point budgets end bench
       startup's transients by count.
   * - RV24
     - The detector's block deck was biased by a 20 nA stand-in, so its thresholds differed
       from the macro's by up to 134 mV, and about 1 in 60 of its mismatch runs stopped with
       "timestep too small".
     - medium
     - The monitor runs from its own bandgap core, so its trips do not depend on the
       reference's current. The deck runs at the macro's truncation tolerance, and the PNP
       emitters and the kick stack's inner nodes carry small capacitors (design failure notes,
       section 44).
     - Bench monitor at the five corners and 10 samples at ff_hot in the sign-off, each in one
       attempt.
   * - RV25
     - A 100 mV, 1 us VDDA step was said to leave the reading in place; it restarts it. START's
       current was missing beside the supply figures.
     - low
     - Documents corrected.
     - Bench monitor's slope thresholds; no bench steps the whole macro.

4 Departures from the plan
==========================

The design departs from the reviewed plan where the table below says. None of them changes a
limit or the architecture's blocks.

.. list-table::
   :header-rows: 1
   :widths: 30 60

   * - Departure
     - Reason
   * - The supply monitor's core takes 8 to 20 us from release to OK (block deck, five corners),
       not the 4 us of the plan, and its slope thresholds spread from 0.67 to 1.64 mV/us.
     - The time goes into precharging the slope detector's 3.5 pF and into the bandgap core's
       settling after its kick; a lighter kick sense ended the kick before the slope node was
       precharged, and ss_cold then never came up. The spread follows the core's PTAT current.
       READY is later by the difference, within row wakeup, and the slope term still catches
       every dip and ramp of bench vddrange (design failure notes, sections 43 to 45).
   * - Bench monitor is mvx_aok's block deck run in the sign-off, not under make blocks only.
     - Its rows hold the trips at every corner and on mismatch, and the planted fault of the
       monitor is caught there in seconds, where bench vddrange takes 9 minutes a corner.
   * - mvx_array holds four more units, a replica of the PTAT diode, with its drain on port DR.
     - The output mirrors first hung on the reference loop's own NMOS diode, about 11 pF, and the
       loop took 25 us to settle after its kick. The replica takes them out of the loop
       (design failure notes, section 1).
   * - mvx_ota has a fifth control port, HOLD_H, tied to START_H in the loop amplifier and to VSS
       in the buffer.
     - At ss_cold the loop amplifier's output stage fought the START switch and held the gate 1 V
       below the source (design failure notes, section 5).
   * - mvx_sw takes STARTB_H as well as START_H, and START also connects the drain to the source.
     - The START switch is a transmission gate, and the drain must not float above the well while
       the gate steps up.
   * - The trim acts on the sink current alone.
     - Second review, case R2.4: the amplifiers' bias must not slow down at a low code.
   * - Every bench is a command bench.
     - Each row needs the UICM fit or a settled operating point, so each bench writes its decks
       and reads their results itself. The decks are plain ngspice.
   * - mvx_core holds the analog core in the VDDA domain, and mvx_analog is the VDD detector,
       the eight level shifters and mvx_core.
     - Review case RV4: one core for the top and every bench, with the sensor gate, drain and
       the buffer's output as split ports that a bench can break.
   * - mvx_vddok has a fifth port, REL_H.
     - Review case RV3: the detector acts faster while the macro is released.
   * - The detector's trigger is two stages starved by mirrors of its bias, each held by an
       unstarved path that the next stage enables, in place of a Schmitt trigger.
     - With VDD lost in power-down, the Schmitt trigger drew microamperes for 100 to 300 us while
       its input crossed at 0.3 nA (design failure notes, section 20). Bench vddloss and the
       project's row pd_vdd_loss cover it.
   * - The model holds the sequencer's RTL, and its VOUT approaches the settled value with one
       time constant from RELEASE.
     - READY then comes from the same count as on silicon, and the seq bench checks the RTL
       through the model. The approach matches the wake-up time to 1 mV, not the waveform's shape
       (datasheet, section 7).
   * - Benches noise and vddup run by make figures, outside the sign-off.
     - No row of the specification uses them, and the sign-off runs only the benches that a row
       uses.
   * - mvx_array has a VSS port, joined to nothing in the schematic.
     - The drawn array ties its substrate with a ptap to VSS.
   * - The start-up of mvx_ref no longer uses START_H, which still reaches the cell.
     - Review case RV2: the start-up is armed for the whole released time. START still holds the
       sensor's gate and drain at its source and the loop amplifier's output stage off.
   * - mvx_ref's loop mirror is driven by a follower, and its start-up kick is switched off by a
       comparator that also gives RUN_H.
     - Review case RV9: the mirror's gate set the start time, and the shunted kick cost 1.4 uA
       of the active current.
   * - mvx_analog has a ninth block, mvx_aok, and an output ANALOG_OK to the sequencer, whose
       settling count needs it.
     - Review case RV10: READY must wait for the analog, whatever the order of the supplies.
   * - The sign-off configuration sets a truncation tolerance of 1 for every simulation.
     - The benches run each transient once, and the stalls came from nodes that moved by volts
       within one time step (design failure notes, section 27).
   * - The array is drawn as one mirrored row, the sensor in its own well at the centre and each
       reference stack split half to each side, with dummies at both ends.
     - A two-dimensional common centroid needs wiring that the short layout script does not
       draw. Each stack's centroid still sits at the sensor's centre.
   * - The sensor is four units of 18.6 um by 3.4 um (253 um2, IS 0.54 uA at tt) rather than one
       device of L = 10 um.
     - A 10 um length gives IS near 0.5 uA only at a W/L of 22, which is 2200 um2 of gate and
       9 times the gate capacitance that the loop drives.
