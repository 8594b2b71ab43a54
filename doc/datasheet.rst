================
majvtx datasheet
================

1 Description
=============

majvtx reads the threshold voltage of a thick-oxide sg13_hv_pmos sensor on IHP SG13G2 and presents
it as VOUT = VDDA - \|VT\| to a 2 pF ADC sampling load. The sensor's gate oxide is the kit's 3.3 V
oxide (6.9 nm typical for sg13_hv_pmos). It sleeps with every terminal, its own n-well included, at
ground while it is irradiated, because an unbiased PMOS is the most linear dose sensor. The macro
wakes for about 60 us to read it, and READY marks a valid reading. It is the total-dose monitor of
a microcontroller.

2 Extraction principle
======================

The extraction follows the unified current control model (UICM), as given in Table I of "Low
power and low voltage VT extractor circuit and MOSFET radiation dosimeter" (Siebel, Schneider and
Galup-Montoro). The sensor's source is tied to its well, its drain is held one thermal voltage
phit below its source, and it carries 1.54 IS. Equation (4) then gives a forward level if = 3 and
a reverse level ir = 1.46, where the pinch-off voltage is zero and the gate sits exactly \|VT\|
below the source.

Three circuits set up that condition.

- A self-biased self-cascode reference of sensor-identical PMOS units (mvx_ref with the units in
  mvx_array) gives a current that is a fixed multiple of one unit's IS. A trimmed NMOS copy sinks
  1.54 IS of the sensor from its drain.
- A weak-inversion self-cascode of the same units (mvx_phit) gives VREF = VDDA - phit, independent
  of the slope factor.
- A two-stage Miller amplifier (mvx_ota) drives the sensor's gate until the drain sits at VREF, and
  a second one, as a follower, copies the gate to VOUT.

The error terms that set the design are listed below for n = 1.5.

.. list-table::
   :header-rows: 1

   * - Cause
     - VOUT moves by
   * - 1 % error of the sink current against the sensor's IS
     - 0.69 mV
   * - 1 mV error of the sensor's drain-source voltage
     - 1.97 mV
   * - 1 mV of buffer offset or of drop between VDDA and the source
     - 1.0 mV

3 Pins
======

EN, CLK, TRIM and READY are at VDD level. The pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA
     - supply
     - 3.0 to 3.6 V, analog supply and reference of VOUT
   * - VDD
     - supply
     - 1.08 to 1.32 V, sequencer and level-shifter inputs, may be off in sleep
   * - VSS
     - supply
     - ground
   * - EN
     - input
     - high to read, low for power-down (asynchronous). EN must be low while VDD rises and for
       10 us after VDD is in range.
   * - CLK
     - input
     - 1 MHz
   * - TRIM[5:0]
     - input
     - static sink-current trim, 1.22 % a step, code 32 is the untrimmed state
   * - VOUT
     - output
     - VDDA - \|VT\| into 2 pF, pulled to VSS in power-down
   * - READY
     - output
     - high while VOUT is valid

VDDA may arrive after EN. The sequencer then holds the reading at START until the analog part
reports that it runs (section 4.2), and READY follows VDDA's arrival.

4 Operation
===========

4.1 Power-down
--------------

While EN is low, the sensor's source, well, drain and gate are switched to VSS, VREF and both
inputs of the loop amplifier sit at VSS, and every bias is off. The level shifters hold their state
without current. When VDD is off, the VDD-present detector (mvx_vddok) forces every level shifter
to its power-down state, whatever it held. Its trigger is starved by mirrors of its own nanoampere
bias, so VDD may be switched off while the macro is in power-down at a cost of 1.9 to 3.1 pC from
VDDA (bench vddloss in the run named in section 5, row pd_vdd_loss, the charge
pd_vdd_loss_charge_pc at the five corners).

If VDD is lost during a reading, the detector acts faster while the macro is released, and every
sensor terminal is back below 1 mV within the time vdd_loss of section 5 after VDD falls below
1.08 V. VDDA draws a short peak as the sensor's switches change over. The table gives, for VDD
falling to 0 over 5 us in each phase, the largest VDDA current averaged over 50 ns and over 1 us
and the time until the sensor is grounded, each the worst of the five corners (bench vddphase, make
figures on commit 26d4042, extracted core). The loss half a period after START rises gives the
largest currents, at sf_cold. Its 1 us figure is no larger than the reading's own: in the same
bench's reading with no loss, the largest 1 us average of IDDA is 58.5 to 108.6 uA over the five
corners.

.. list-table::
   :header-rows: 1

   * - VDD lost
     - IDDA, 50 ns average
     - IDDA, 1 us average
     - sensor grounded after
   * - half a CLK period after RELEASE
     - 148 uA
     - 31.4 uA
     - 4.72 us
   * - half a period after START rises
     - 250 uA
     - 107.0 uA
     - 5.26 us
   * - half a period after START falls
     - 154 uA
     - 30.2 uA
     - 5.15 us
   * - half a period after READY
     - 152 uA
     - 20.4 uA
     - 5.23 us
   * - EN low
     - 22 uA
     - 1.7 uA
     - already grounded


When VDD comes up, the detector frees the eight level shifters at once and VDDA draws a spike of
1.03 to 1.99 mA for a few nanoseconds, worst at sf_cold, and 2.93 to 3.69 pC within 50 ns of the
edge (3.24 to 4.18 pC within 1 us), with every trim bit high (bench vddup at the five corners, make
figures on commit 26d4042, extracted core).

4.2 Wake-up
-----------

EN is synchronised to CLK by two flops. On the third CLK edge after EN rises, RELEASE opens the
grounding switches, connects the sensor's source and well to VDDA and enables the bias. The
reference's start-up is armed from then on. It injects about 1.4 uA into the reference until a
comparator sees about a quarter of the settled current in a copy of the loop, and then switches
the kick off. The comparator's hysteresis keeps the kick off until that copy falls to about a
sixteenth of the settled current, so the kick switches off once in each start. Should the
reference later collapse, the comparator switches the kick on again.
START rises on the fourth edge. It holds the sensor's gate and drain at its source, turns the loop
amplifier's output stage off and pulls the amplifier's bias on, so that the loop only has to slew
the gate down by \|VT\| when START ends.

START stays high until the analog part reports that it runs. mvx_aok drives the sequencer's input
ANALOG_OK high while its supply monitor sees VDDA inside its range and still (section 4.6) and the
reference's comparator sees the reference running, and brings that signal down to VDD level.
ANALOG_OK passes its own two-flop synchroniser, and the settling count advances only while the
synchronised signal is high. If ANALOG_OK is first sampled high on edge k, START falls on edge k +
3 and READY rises on edge k + 43. Because the reference and the monitor are off in power-down,
ANALOG_OK rises only after RELEASE, 12.4 us later at tt and 8.2 to 20.7 us later over the five
corners (bench model, t_ok_us), so READY rises 54 to 66 us after EN (bench wakeup, fresh and
shifted sensor, in the sign-off run named in section 5). READY stays high until EN falls or the
analog stops. EN falling returns the macro to power-down at once.

The edges are listed below, counted in CLK rising edges after EN rises, with ANALOG_OK first
sampled high on edge k.

.. list-table::
   :header-rows: 1

   * - Signal
     - Rises
     - Falls
   * - RELEASE
     - edge 3
     - with EN, at once
   * - START
     - edge 4, and again on the first edge after ANALOG_OK falls (or the next)
     - edge k + 3, not before edge 5
   * - READY
     - edge k + 43, not before edge 45
     - with EN or with ANALOG_OK, at once

ANALOG_OK low clears READY, the settling count and the synchroniser without a clock, within a
flop's clear-to-Q delay, so READY is never high while the analog part reports that it is not
running. READY sets only through the synchroniser and the whole count, so a low pulse of
ANALOG_OK of any length restarts the reading at START.

The timing diagram below is taken from the wakeup bench at tt (extracted core, fresh threshold),
drawn by doc/plots.py from make sim on commit 256a2be.

.. image:: timing_tt.png

4.3 Sampling VOUT
-----------------

The ADC's sampling capacitor disturbs VOUT when its switch closes. With 2 pF precharged to VSS or
to VDDA and a 1 kOhm switch, VOUT is back within 1 mV after the time sample_recovery of section 5,
so the ADC's acquisition must last at least that long after its switch closes. VOUT is first pulled
towards the precharge level, and the buffer then overshoots on the way back. The table below gives
the largest excursions of VOUT from its settled value (bench sample in the sign-off run of .ci/run
on commit 256a2be, extracted core). The bench runs the whole macro with the sequencer's RTL, and a
flop clocked by CLK closes the switch on the first CLK rise after READY, 1.02 to 1.02 us after
READY rose (kick_after_ready_us).

.. list-table::
   :header-rows: 1

   * - Corner
     - VSS precharge, dip
     - VSS precharge, overshoot
     - back within 1 mV
     - VDDA precharge, rise
     - VDDA precharge, undershoot
     - back within 1 mV
   * - tt
     - 2288 mV
     - 182 mV
     - 4.48 us
     - 567 mV
     - 51 mV
     - 0.51 us
   * - ss_cold
     - 1958 mV
     - 208 mV
     - 5.98 us
     - 664 mV
     - 87 mV
     - 1.04 us
   * - ff_hot
     - 2618 mV
     - 158 mV
     - 3.69 us
     - 452 mV
     - 38 mV
     - 0.76 us
   * - sf_cold
     - 2538 mV
     - 200 mV
     - 5.45 us
     - 593 mV
     - 63 mV
     - 0.54 us
   * - fs_hot
     - 2055 mV
     - 152 mV
     - 3.21 us
     - 522 mV
     - 41 mV
     - 0.47 us

4.4 Special sequences
---------------------

The sequences below have the outcomes given. The seq bench checks them on the model with the
sequencer's own RTL, the sequencer's testbench checks the cases of ANALOG_OK on the RTL alone, and
bench vddalate checks VDDA arriving late on the transistors.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Outcome
   * - EN low for 500 ns during a reading, before or after READY
     - READY falls and VOUT goes to VSS at once. The reading starts again from EN, with RELEASE on
       edge 3.
   * - EN high for 500 ns in power-down
     - The pulse spans at most one CLK edge, so RELEASE and READY stay low and the macro stays in
       power-down.
   * - VDDA arriving after EN, with VDD in range
     - START holds until ANALOG_OK rises, and READY rises 43 edges after ANALOG_OK is first
       sampled high. VOUT has settled by then (row vdda_late, for 10 us ramps that end 15 us after
       EN and about 10 us before READY would otherwise rise).
   * - ANALOG_OK low before READY
     - The count is cleared at once and START rises again on the next edge. READY rises 43 edges
       after ANALOG_OK is sampled high again.
   * - ANALOG_OK low after READY
     - READY falls at once and START rises on the next edge. The reading then starts again as
       above.
   * - ANALOG_OK low between two CLK edges
     - The same as a longer low: READY falls and the reading starts again.
   * - CLK stopped with EN high before READY
     - READY stays low. VOUT keeps settling, or stays at VDDA while START holds. The count resumes
       with CLK.
   * - CLK stopped with EN high after READY
     - READY stays high and VOUT stays valid. EN falling still clears the macro at once.
   * - VDDA below 3.0 V with EN high
     - ANALOG_OK falls, with the outcomes above. The model gives a warning and shows VOUT unknown
       while VDDA is out of range.
   * - VDD lost with EN high
     - The detector returns the macro to power-down within the time vdd_loss of section 5. The
       model gives an error and makes VOUT unknown and READY invalid until EN falls with both
       supplies in range.
   * - EN raised within 10 us of VDD entering its range
     - Not allowed by the pin rules. The model gives an error and makes VOUT unknown and READY
       invalid until EN falls.
   * - VDDA above 3.6 V at any time
     - Not allowed. The model gives an error. With EN low it still shows power-down.
   * - A second reading 5 us after EN falls
     - READY rises 43 edges after ANALOG_OK is first sampled high, and VOUT is valid at READY.

4.5 Supply steps
----------------

A VDDA step of 100 mV in 1 us moves VDDA at 100 mV/us, about 60 times the largest slope threshold
of the supply monitor (section 4.6). Such a step drops ANALOG_OK through the slope term, so READY
falls at once and the reading starts again at START, as section 4.4 gives for ANALOG_OK low after
READY: VOUT is held at VDDA while START holds, and VOUT is valid again only once READY rises, 43
CLK edges after ANALOG_OK is sampled high again on a still supply. A host that sees READY fall
waits for READY before it samples VOUT.

The table and the curve below are of the analog part alone, with START held low, which the macro
does not do while its monitor acts. Bench supply drives mvx_analog from sources with a single 1 us
START at the wake-up, so the fall of ANALOG_OK reaches nothing and the loop and the buffer are seen
following the step. The table gives, for VDDA stepped by 100 mV in 1 us with the reading settled
and 2 pF on VOUT, the largest change of VDDA - VOUT, the time from the step's start until it is
back within 1 mV of its new settled value, and the settled shift. Each direction is the worse of
two steps, one each side of the corner's VDDA (bench supply at the five corners, make figures on
commit 26d4042, extracted core). The curve is bench supply at tt from make sim on commit 256a2be,
drawn by doc/plots.py.

.. image:: supply_tt.png

.. list-table::
   :header-rows: 1

   * - Corner
     - +100 mV, peak
     - back within 1 mV
     - settled shift
     - -100 mV, peak
     - back within 1 mV
     - settled shift
   * - tt
     - +49.3 mV
     - 5.75 us
     - +0.34 mV
     - -35.7 mV
     - 5.90 us
     - -0.34 mV
   * - ss_cold
     - +51.5 mV
     - 6.51 us
     - +0.17 mV
     - -37.5 mV
     - 6.70 us
     - -0.17 mV
   * - ff_hot
     - +46.9 mV
     - 5.05 us
     - +0.84 mV
     - -36.4 mV
     - 5.18 us
     - -0.84 mV
   * - sf_cold
     - +49.5 mV
     - 5.52 us
     - +0.49 mV
     - -34.1 mV
     - 5.70 us
     - -0.49 mV
   * - fs_hot
     - +50.8 mV
     - 6.09 us
     - +0.24 mV
     - -38.9 mV
     - 6.24 us
     - -0.24 mV

4.6 Supply range
----------------

mvx_aok holds ANALOG_OK, and with it READY, low unless VDDA is inside its range and still. Its
supply monitor compares VDDA, divided by an rhigh divider that is off in power-down, with a
bandgap core on the vertical PNP, through a comparator whose hysteresis is a step of the divider.
A slope detector (3.5 pF from VDDA into a diode at a few nanoamperes, with a current window built
of equal units) holds the output low while VDDA moves faster than about 1 mV/us either way, so
the settling count starts only on a still supply and a fast dip is caught at any level. The core
starts at each release, and a start-up check holds the output low while it carries less than 40 %
of its current. ANALOG_OK is the monitor's output and the reference's RUN_H, shifted to VDD with no
latch. The monitor draws 0.66 to 1.62 uA from VDDA while released and under 1 nA in power-down.

Both trips lie between the lowest VDDA at which a reading holds within 1 mV and 2.97 V, so the
macro reads from 3.0 V. That lowest VDDA was measured with the macro settled at 3.0 V and VDDA
falling at 1 mV/us: 2.797 V at the crossing ff_wcs and 2.763 V over the five corners (scratch
bench on wakeup's deck, signoff sim on commit 0398601). The table gives the monitor's figures
from its block deck (bench monitor in the sign-off run named in section 5, schematic):
both trips on a 0.4 mV/us sweep, the slope thresholds on a ramp that speeds up by 5 mV/us each
millisecond, and the time from release to OK. On 10 mismatch samples at ff_hot, the corner of the
highest trips, the rising trip was 2.901 to 2.932 V and the falling trip 2.862 to 2.893 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - rising trip
     - falling trip
     - hysteresis
     - slope, rising
     - slope, falling
     - release to OK
     - current
   * - tt
     - 2.898 V
     - 2.856 V
     - 43 mV
     - 0.93 mV/us
     - 1.02 mV/us
     - 12.4 us
     - 0.98 uA
   * - ss_cold
     - 2.885 V
     - 2.839 V
     - 46 mV
     - 0.67 mV/us
     - 0.77 mV/us
     - 20.5 us
     - 0.66 uA
   * - ff_hot
     - 2.916 V
     - 2.877 V
     - 39 mV
     - 1.56 mV/us
     - 1.64 mV/us
     - 8.2 us
     - 1.62 uA
   * - sf_cold
     - 2.898 V
     - 2.854 V
     - 44 mV
     - 0.79 mV/us
     - 0.89 mV/us
     - 11.5 us
     - 0.82 uA
   * - fs_hot
     - 2.898 V
     - 2.857 V
     - 41 mV
     - 1.14 mV/us
     - 1.23 mV/us
     - 15.7 us
     - 1.22 uA

A 200 mV dip at 0.5 V/us pulls ANALOG_OK low within 0.31 us at ff_hot, and READY falls with it.
At the other corners the deck's dip came while ANALOG_OK was still low after its falling ramp (see
below). A scratch run of the deck with a 0.4 V ramp on commit 0740b21 gave 0.31 to 0.43 us at the
five corners.
Bench vddrange runs the whole macro through ramps from 2.4 V at 10 and 1 mV/us, dips to 2.6 V
10 and 36 us into the count, dips to 2.8 V after READY at two CLK phases and a wake-up with VDDA
held at 2.9 V, each from a settled reading, and its rows ready_error, vdda_ready_min and
ready_fall are in section 5. READY either stays low or rises with VDDA - VOUT within 1 mV of its
settled value at that VDDA. With VDDA held between the trips, READY rises where the rising trip
lies below that VDDA, as at 2.9 V at tt.

After VDDA has fallen for hundreds of microseconds faster than the slope threshold, the slope
detector's node recovers at about 1 mV/us, so ANALOG_OK stays low for up to 170 us after VDDA
stops (ss_cold, after a 0.4 V fall). READY is then late, never early (section 12).

5 Characteristics
=================

The table gives each row with its limit and the worst figure over the five corners of section 6,
from the sign-off run of .ci/run on a clean clone of commit 256a2be with an empty HOME (every bench
of section 10 that a row uses, at each corner, error with 50 fixed-seed mismatch samples at tt,
startup with 20 at fs_hot, monitor with 10 at ff_hot). The drawn core cells were simulated from
their extracted netlists and the other cells from their schematics with estimated wire loads. The
rows pd_vref, pm_iref, pm_loop_dosed, pm_buffer_dosed, pair_headroom, wakeup_codes,
sample_recovery, vdd_loss, pd_vdd_loss, startup_mismatch, startup_once, vdda_late, model_vdda,
ready_error, vdda_ready_min, ready_fall, monitor_rise, monitor_fall and the monitor's mismatch rows
are the project's own. The model, sequencer, reset and flow rows come from the model, the
sequencer's RTL in Icarus and the routed sequencer.

.. include:: results.rst

Further figures at tt from the same run are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bench
   * - \|VT\| of the sensor, fitted
     - 0.6766 V
     - error
   * - slope factor n, fitted
     - 1.502
     - error
   * - sink current over the sensor's fitted IS
     - 1.503
     - error
   * - sink current, 1.54 IS
     - 0.822 uA
     - startup
   * - drain-source voltage over phit
     - 0.987
     - error
   * - loop amplifier unity-gain frequency
     - 329 kHz
     - pm
   * - buffer unity-gain frequency
     - 1.34 MHz
     - pm
   * - READY after EN
     - 58.2 us
     - wakeup
   * - VOUT back within 1 mV after the ADC's kick
     - 4.48 us
     - sample
   * - sensor grounded after VDD falls below 1.08 V
     - 4.49 us
     - vddloss
   * - VDDA charge when VDD is lost in power-down
     - 2.5 pC
     - vddloss

The plots below are from the wakeup bench at tt on the extracted core, from make sim on commit
256a2be, drawn by doc/plots.py. The first gives VDDA - VOUT - \|VT\| over the first 50 us after
EN with the 1 mV band, and the second the whole reading.

.. image:: settling_tt.png

.. image:: wakeup_tt.png

The UICM fit of the reference sensor at tt, from the same make sim run, is shown below.

.. image:: uicm_fit_tt.png

6 Conditions
============

Each row holds at the corners below unless it names fewer. The corner's VDDA is the sign-off
tool's vdd, and VDD is its parameter vdd_dig.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - wcs
   * - ff_hot
     - ff
     - 3.6 V
     - 1.32 V
     - 85 C
     - bcs
   * - sf_cold
     - sf
     - 3.6 V
     - 1.08 V
     - -20 C
     - typical
   * - fs_hot
     - fs
     - 3.0 V
     - 1.08 V
     - 85 C
     - typical

7 Real-number model
===================

model/mvx_model.sv is a timed SystemVerilog model of the whole macro for the microcontroller's own
simulations. It holds the sequencer's RTL itself, so READY comes from the same count as on
silicon. The supplies and the sensor's \|VT\| are real inputs, which the host's bench sets and
moves to emulate dose. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - vdda, vdd
     - input real
     - supply voltages, V
   * - vt_sensor
     - input real
     - the sensor's \|VT\|, V
   * - en, clk, trim[5:0]
     - input logic
     - as the pins EN, CLK and TRIM
   * - ready
     - output logic
     - READY, x while the reading is invalid (low under Verilator)
   * - vout
     - output real
     - VOUT, V, NaN when unknown
   * - idda
     - output real
     - VDDA current, A, NaN when unknown with EN high

The model follows the equations below, where RELEASE and START are the sequencer's own signals.

- Settled output: VDDA - VOUT = VOS_V + GAIN (\|VT\| + dV_trim) + K_VDDA (VDDA - VDDA_NOM_V).
- Trim: dV_trim = SLOPE_N phit (F(if) - F(3)), where F is the UICM relation of the sensor at
  VDS = phit and if is the forward level at which the sensor carries 1.54 IS (50 + code) / 82.
- ANALOG_OK: the supply monitor's level is high once VDDA rises above VDDA_RISE_V and low once it
  falls below VDDA_FALL_V. Its slope term holds ANALOG_OK low while the rate of VDDA, averaged over
  SLOPE_TAU_US (1 us), exceeds SLOPE_MV_US in either direction. ANALOG_OK is high T_OK_US after
  RELEASE while the level is high and the slope term allows it, and low at once otherwise or when
  RELEASE falls. After VDDA falls below VDDA_FALL_V, T_OK_US is counted again.
- Approach: VOUT is at VSS in power-down and until ANALOG_OK rises, and at VDDA while START holds
  after that. From START's fall it approaches its settled value with one time constant, set so
  that it is within 1 mV T_SETTLE_US later.
- Current: IDDA_PD_A in power-down, or 0 A while VDDA is not above 0 V, and IDDA_ACTIVE_A from
  RELEASE on. IDDA_ACTIVE_A is the macro's current once READY is high. While START holds, HOLD_H
  pulls the loop amplifier's bias line down, its PMOS mirrors carry several times their design
  current, and the macro draws several times more: the largest 1 us average of IDDA in a reading
  is 58.5 to 108.6 uA over the five corners (section 4.1). idda leaves that out, so a host that
  sums it understates a reading's charge from VDDA.

With EN low, VOUT is 0 V and READY low whatever the supplies, and IDDA is a number. The supply
rules are listed below. An error marks a misuse that leaves the model undefined, and a warning
marks a case that the macro handles.

.. list-table::
   :header-rows: 1

   * - Condition
     - Severity
     - VOUT and IDDA
     - READY
   * - VDD or VDDA above its range, at any time
     - error
     - unknown (NaN) while EN is not low
     - invalid while EN is not low
   * - VDD below its range with EN high
     - error
     - unknown until EN falls
     - invalid until EN falls
   * - EN unknown with VDD in range
     - error
     - unknown
     - invalid
   * - EN rising within 10 us of VDD entering its range
     - error
     - unknown until EN falls
     - invalid until EN falls
   * - VDDA below its range with EN high
     - warning
     - unknown while VDDA is out of range
     - from the sequencer, which drops it through ANALOG_OK

An error holds until EN is low with both supplies in range. Invalid READY is x in Icarus and other
four-state simulators. Verilator has no x, so there the model drives READY low for as long as the
error holds. Verilator also stops the simulation at the first $error by default, so a host that
must run on past a misuse passes +verilator+error+limit+N. The messages are $error and $warning
with the time in microseconds, the cause and the outcome. `make lint` runs `verilator --lint-only
-Wall --timing` on the model with the sequencer, with no warning.

Bench model takes the parameters at each corner from transistor runs of mvx_analog at that
corner, as listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Taken from
   * - VOS_V, GAIN
     - the readings at the 0 and 300 mV shifts against the sensor's fitted \|VT\|
   * - K_VDDA
     - the fresh reading at a second VDDA, the end of the range farther from the corner's VDDA
   * - VDDA_NOM_V
     - the corner's VDDA
   * - SLOPE_N, TEMP_C
     - the UICM fit and the corner
   * - T_OK_US
     - a run with START held, RELEASE to ANALOG_OK above VDD / 2
   * - VDDA_RISE_V, VDDA_FALL_V, SLOPE_MV_US
     - not bench model's: `make model-params` takes the supply monitor's trips and the mean of
       its two slope thresholds from bench monitor in the same run
   * - T_SETTLE_US
     - the 0 and 300 mV runs with START falling where the sequencer places it, START's fall to
       VOUT within 1 mV, the larger
   * - IDDA_ACTIVE_A, IDDA_PD_A
     - the same runs, the larger

Bench model writes the parameters to model_params.txt in its run folder, and `make model-params`
copies the five corners' files from the last sign-off run to model/params/CORNER.txt. The model
reads a corner's file at time zero when given +mvx_params=FILE, in Icarus and in Verilator. A
missing, repeated, unknown or unreadable line stops the simulation with $fatal. Without the
plusarg the model uses its defaults, the tt parameters.

The model's agreement with the transistors is held by two rows. Row model is the largest VOUT
difference at six shifts from 25 to 275 mV from which no parameter was taken. Row model_vdda is
the difference at a 150 mV shift and a third VDDA, the other end of the range or else its middle.
The VDDA term is linear, but the transistors' is not (about 4.2 mV/V from 3.3 to 3.6 V and 2.3 mV/V
from 3.0 to 3.3 V at tt), and that curvature is most of row model_vdda. The plot below shows the
transfer at tt, from bench model in make sim on commit 256a2be.

.. image:: transfer_tt.png

The trim term and the approach are not compared with the transistors by a row.

The full dose linearity (make linearity) runs the model over 16 steps of 20 mV at each corner,
with the parameters of the sign-off run, and adds the largest distance of the eight transistor
readings of bench model from their own line.

.. include:: linearity.rst

8 Sequencer
===========

rtl/mvx_seq.sv holds the wake-up sequencer. It has a two-flop synchroniser on EN and another on
ANALOG_OK, RELEASE, START, and a settling count to READY that advances only while the
synchronised ANALOG_OK is high. EN low clears it all at once, and ANALOG_OK low clears the
synchroniser on ANALOG_OK, the count and READY at once. It goes through the kit's stock
OpenROAD flow by flow/run.py, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners repaired together, and is then timed at each corner alone with its routed parasitics and a
5 % derate on cells and nets.

EN is asynchronous. Its clear is held to 10 ns and its release needs no timing, because at EN's
rise only the first synchroniser stage can see its input differ from its reset value. ANALOG_OK
comes from the VDDA domain at any time. Together with EN it clears the reading's flops, and the
clear is released only while ANALOG_OK is high, when every one of them but the first stage of its
synchroniser has D equal to its reset value. It is held to the same 10 ns bound and has no hold
or removal check. A low pulse on ANALOG_OK shorter than the flops' minimum clear width could clear
some of them and not others. mvx_aok's output edges take tens of nanoseconds, but no bench looks
for such a pulse (section 12). The flow fails if any input lacks a delay or
any endpoint is unconstrained. The routed block's timing is listed below, from bench flow run
alone (signoff sim) on the sequencer of this release.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack
     - 9.09 ns
     - 9.62 ns
   * - worst hold slack
     - 0.453 ns
     - 0.159 ns

The routed block has 47 cells (13 flops) on a die of 10274 um2 (core 4226 um2), with no routing,
DRC or antenna violation and no unrouted net (bench flow at tt on the sequencer of this release).
The worst setup path is the 10 ns bound on EN's clear.

9 Noise
=======

VOUT's noise is an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in transient. Bench noise settles the analog core with its 2 pF load, pins that
operating point with nodesets and integrates VOUT's noise from 1 Hz to 10 MHz. The estimate is
listed below, from make figures on commit 0398601 (extracted core), before the supply monitor.
make figures on commit 26d4042 gave the same figures at tt, ss_cold, ff_hot and sf_cold, and at
fs_hot its settling transient stopped at the operating point (section 12). The bench simulates
mvx_core, which holds none of the cells changed since.

.. list-table::
   :header-rows: 1

   * - Corner
     - VOUT noise, 1 Hz to 10 MHz
     - 100 Hz to 10 MHz
     - Density at 1 kHz
   * - tt
     - 329 uV rms
     - 328 uV rms
     - 638 nV/rtHz
   * - ss_cold
     - 322 uV rms
     - 321 uV rms
     - 600 nV/rtHz
   * - ff_hot
     - 362 uV rms
     - 361 uV rms
     - 689 nV/rtHz
   * - sf_cold
     - 313 uV rms
     - 312 uV rms
     - 577 nV/rtHz
   * - fs_hot
     - 348 uV rms
     - 347 uV rms
     - 716 nV/rtHz

At tt the loop amplifier gives 36 % of the noise power, the buffer 35 %, the phit generator 14 %,
the reference 9 % and the sensor's array 7 %. The largest single sources are the rhigh nulling
resistors of the buffer (92 uV) and of the loop amplifier (76 uV), then an NMOS of the reference
(65 uV) and the PMOS fold sources of both amplifiers (60 and 62 uV).

Most of it lies above 100 Hz, where the two loops' bandwidth shapes it.

10 Verification
===============

Every bench is a command bench that writes plain ngspice decks around the kit's models and the
cells, and prints its figures as `name = value`. The benches are listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
   * - wakeup
     - whole macro with the sequencer in Icarus through d_cosim: VDDA up with VDD off, VDD up,
       EN, READY, a 100 us hold, EN low, VDD off. Run at the fresh threshold and after the
       300 mV shift. Four power-down windows, two before and two after the read. VDD's current
       is the macro's and that of the four gates that model the sequencer's outputs.
   * - wakeup_codes
     - wakeup at trim codes 0 and 63 at ss_cold
   * - error
     - mvx_analog settled by a transient, against the UICM fit of a second mvx_array swept alone
   * - gain
     - error's method at the fresh threshold and after the 300 mV shift
   * - startup
     - the analog core behind its VDD detector and level shifters, a start from power-down, a
       restart 2 us after RELEASE falls, and a recovery after GC is pulled to VDDA for 1 us
       through 1 kOhm 20 us after START. Also on 20 mismatch samples at fs_hot (row
       startup_mismatch)
   * - vddalate
     - whole macro with the sequencer, VDD in range and EN high while VDDA ramps from 0 V over
       10 us, the ramp ending 15 us after EN and 35 us after EN. VOUT at READY against its value
       settled 100 us later (row vdda_late)
   * - sample
     - whole macro with the sequencer in Icarus through d_cosim; a flop clocked by CLK closes
       2 pF, precharged to VSS and then to VDDA, onto VOUT through 1 kOhm on the first CLK rise
       after READY, with the largest excursion of VOUT for each precharge
   * - vddloss
     - whole macro with the sequencer, VDD falling to 0 over 5 us with EN high after READY, and
       again with EN low all along, fresh and shifted
   * - pm
     - Tian's method on both loops of the analog core, operating point pinned by nodesets from a
       settled transient, fresh and shifted
   * - trim
     - trim code searched at 27 C, then the error at the corner's temperature
   * - drift
     - error at -20, 0, 27, 55 and 85 C, (max - min) / 105 C
   * - model
     - mvx_analog with START held, for T_OK_US. Then eight shifts from 0 to 300 mV with START
       falling where the sequencer places it, the fresh sensor at a second VDDA, and the model's
       parameters from the 0 and 300 mV runs and the second VDDA. The model runs in Icarus at the
       other six shifts and at a 150 mV shift at a third VDDA
   * - seq
     - the model with the sequencer's RTL in Icarus through the sequences of section 4.4, and a
       reset test from unknown inputs and state, ANALOG_OK included
   * - flow
     - the sequencer through the kit's stock OpenROAD flow, timed at the slow and fast Liberty
       corners with a 5 % derate
   * - noise
     - .noise of the analog core at the settled point, pinned by nodesets (make figures)
   * - vddup
     - mvx_analog at trim code 63 as VDD comes up, with a 0.5 ns maximum step (make figures)
   * - supply
     - mvx_analog settled with 2 pF and START held low, then VDDA stepped by +100 and -100 mV in
       1 us and back, 40 us a step (make figures)
   * - vddphase
     - whole macro with the sequencer, VDD falling to 0 over 5 us half a cycle after RELEASE,
       START, START's end and READY, and with EN low, after a reading with no loss that gives the
       edges (make figures)
   * - vddrange
     - whole macro with the sequencer, three transients that each start from a settled reading:
       dips to 2.8 V after READY at two CLK phases, dips to 2.6 V 10 and 36 us into the count, and
       ramps from 2.4 V at 10 and 1 mV/us followed by a wake-up with VDDA held at 2.9 V (rows
       ready_error, vdda_ready_min, ready_fall)
   * - monitor
     - the plain block deck of mvx_aok: VDDA from 0 V at 10 mV/us, a 0.4 mV/us sweep from 2.6 to
       3.1 V and back for both trips, accelerating ramps for the slope thresholds, a 200 mV dip
       at 0.5 V/us, a restart and power-down; also on 10 mismatch samples at ff_hot (rows
       monitor_rise, monitor_fall and their mismatch rows)

Dose is emulated by setting the kit's sg13g2_hv_pmos_vfbo to 0.7201, which shifts every
sg13_hv_pmos alike by about 0.30 V. The imposed shift is the change of the sensor's fitted \|VT\|.

Every transient runs once, on the KLU solver, with a truncation tolerance of 1 (trtol) set for
the whole configuration and a point budget of about three times a clean run's points. A transient
that stops with "timestep too small", or spends its budget before its end, fails its bench.

The sign-off plants each fault below in a copy of the project and requires the check named to
fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - phit_units_swapped
     - two diode units of mvx_phit drawn as linear units in the layout script
     - row error
   * - startup_sense_gp_only
     - the start-up senses the PTAT gate GP alone
     - row startup
   * - startup_release_early
     - the start-up comparator's sense mirror ten times its width
     - row startup
   * - startup_divert_narrow
     - the start-up comparator's sense mirror a tenth of its width
     - row startup_once (not caught, section 12)
   * - seq_ready_early
     - READY one CLK edge early in the sequencer's RTL, with ANALOG_OK early or late
     - row sequencer
   * - seq_ok_ignored
     - the sequencer counts its settling cycles whatever ANALOG_OK says
     - row sequencer (row vdda_late fails as well)
   * - monitor_divider_long
     - the supply monitor's lower divider arm drawn 2300 um long in place of 2025 um, so both
       trips fall by about 200 mV
     - row monitor_fall
   * - uicm_double_is
     - the UICM fit doubles IS
     - test_recovers_is
   * - uicm_flip_polarity
     - the UICM fit reads the device's polarity the wrong way
     - test_recovers_vt
   * - array_well_merged (core)
     - the sensor's units in one n-well with the reference units in the layout
     - LVS of mvx_array (signoff/core.toml)

11 Layout
=========

The extractor core is drawn by layout/core.py with the kit's PCells, and every bench simulates its
three cells from the netlist that the sign-off extracts from the layout. The other cells stay
schematics with estimated wire loads. mvx_array holds the sensor's four units in their own n-well
at the centre of one row, each reference stack split half to each side, and dummies at both ends.
mvx_pair places its two devices as halves in the order A B B A between dummies, and mvx_phit
interleaves its three linear and five diode units between dummies. The drawn cells pass the kit's
DRC and match their schematics in LVS. Their areas below are the figures of `signoff run
signoff/core.toml` in .ci/run on commit 256a2be.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
   * - mvx_array
     - 6976 um2
   * - mvx_pair
     - 1425 um2
   * - mvx_phit
     - 1742 um2

.. image:: core_layout.png

12 Open items
=============

signoff/pending lists what is open. The planted fault startup_divert_narrow (the comparator's sense
mirror a tenth of its width) is not caught: the weak mirror trips once the kick has driven the loop
above its settled current, the hysteresis then holds the kick off, and the macro reads correctly at
every corner (start_us 13.5 to 18.3 us and one rise of RUN_H in each start, the fault's run in
.ci/run on commit 256a2be, each corner ending within its point budget). The faults
startup_sense_gp_only and startup_release_early are caught by row startup. Outside CI, bench noise
stopped at fs_hot in make figures on commit 26d4042: the operating point of its settling transient
failed with "timestep too small" (design failure notes, section 48). The power-down case of bench
vddphase, which had stopped at sf_cold on commit 0398601, ran at every corner on commit 26d4042.
After VDDA has fallen for hundreds of microseconds faster than the supply monitor's slope
threshold, ANALOG_OK recovers slowly (section 4.6), so READY comes late. ANALOG_OK now clears READY
without a clock, and no bench drives a low pulse on it shorter than the flops' minimum clear width,
which could clear READY and leave the count at its end (section 8). Bench startup also holds the
reference at its zero state until 2 us after START ends, so that the sink comes up with the gate
still high, and prints the time from letting it go until VOUT is within 1 mV (late_sink_us). The
loop recovers at every corner, within the range of the other start-up cases.
