================
majvtx datasheet
================

1 Description
=============

majvtx reads the threshold voltage of a thick-oxide sg13_hv_pmos sensor on IHP SG13G2 and presents
it as VOUT = VDDA - \|VT\| to a 2 pF ADC sampling load. The sensor's gate oxide is the kit's 3.3 V
oxide (6.9 nm typical for sg13_hv_pmos). It sleeps with every terminal, its own n-well included, at
ground while it is irradiated, because an unbiased PMOS is the most linear dose sensor. The macro
wakes for about 45 us to read it, and READY marks a valid reading. It is the total-dose monitor of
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

4 Operation
===========

4.1 Power-down
--------------

While EN is low, the sensor's source, well, drain and gate are switched to VSS, VREF and both
inputs of the loop amplifier sit at VSS, and every bias is off. The level shifters hold their state
without current. When VDD is off, the VDD-present detector (mvx_vddok) forces every level shifter
to its power-down state, whatever it held. Its trigger is starved by mirrors of its own nanoampere
bias, so VDD may be switched off while the macro is in power-down at a cost of 1.9 to 3.1 pC from
VDDA (bench vddloss in the run named in section 5, row pd_vdd_loss).

If VDD is lost during a reading, the detector acts faster while the macro is released, and every
sensor terminal is back below 1 mV within the time vdd_loss of section 5 after VDD falls below
1.08 V. VDDA draws a short peak as the sensor's switches change over (73 to 104 uA averaged over 50 ns,
bench vddloss in the run named in section 5).

When VDD comes up, the detector frees the eight level shifters at once and VDDA draws a spike of
1.0 to 2.0 mA for a few nanoseconds, worst at sf_cold, and 2.5 to 3.2 pC within 50 ns of the
edge (3.7 pC within 1 us), with every trim bit high (bench vddup, make figures on commit 50cacb9).

4.2 Wake-up
-----------

EN is synchronised to CLK by two flops. On the third CLK edge after EN rises, RELEASE opens the
grounding switches, connects the sensor's source and well to VDDA and enables the bias. The
reference's start-up is armed from then on. It injects about 1.4 uA while the reference carries
less than about a quarter of its settled current, so a reference that is stopped by a disturbance
restarts by itself. START is high for the next cycle. It holds the sensor's gate and drain at its
source and turns the loop amplifier's output stage off, so that the loop only has to slew the gate
down by \|VT\| when START ends. READY rises on the 45th CLK edge after EN rises and stays high until EN
falls. EN falling returns the macro to power-down at once.

The timing diagram below is taken from the wakeup bench at tt (extracted core, fresh threshold),
by make plots on commit 04451fb, whose cells and benches wakeup and model equal those of 50cacb9.

.. image:: timing_tt.png

The edges are listed below, counted in CLK rising edges after EN rises.

.. list-table::
   :header-rows: 1

   * - Signal
     - Rises
     - Falls
   * - RELEASE
     - edge 3
     - with EN, at once
   * - START
     - edge 4
     - edge 5
   * - READY
     - edge 45
     - with EN, at once

4.3 Sampling VOUT
-----------------

The ADC's sampling capacitor disturbs VOUT when its switch closes. With 2 pF precharged to VSS or
to VDDA and a 1 kOhm switch, VOUT is back within 1 mV after the time sample_recovery of section 5,
so the ADC's acquisition must last at least that long after its switch closes. The buffer
overshoots by up to 0.20 V on the way back (bench sample at ss_cold in the sign-off run of CI on a clean clone of commit 50cacb9).

4.4 Special sequences
---------------------

The sequences below have the outcomes given, as the seq bench checks them on the model with the
sequencer's own RTL.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Outcome
   * - EN low for 500 ns during a reading, before or after READY
     - READY falls and VOUT goes to VSS at once. The reading starts again, with READY 45 edges
       after EN returns.
   * - EN high for 500 ns in power-down
     - The pulse spans at most one CLK edge, so RELEASE and READY stay low and the macro stays in
       power-down.
   * - CLK stopped with EN high before READY
     - READY stays low and VOUT keeps settling. The count resumes with CLK, and READY rises after
       the remaining edges.
   * - CLK stopped with EN high after READY
     - READY stays high and VOUT stays valid. EN falling still clears the macro at once.
   * - VDD lost with EN high
     - The detector returns the macro to power-down within the time vdd_loss of section 5. The
       model prints a message and makes VOUT unknown and READY x until EN falls with both
       supplies in range.
   * - EN raised within 10 us of VDD entering its range
     - Not allowed by the pin rules. The model prints a message and makes VOUT unknown and READY
       x until EN falls.
   * - A second reading 5 us after EN falls
     - READY rises 45 edges after EN and VOUT is valid at READY.

5 Characteristics
=================

The table gives each row with its limit and the worst figure over the five corners of section 6,
from the sign-off run of CI on a clean clone of commit 50cacb9 (every bench of section 10 that a row uses, at each corner, error with 50
fixed-seed mismatch samples at tt). The drawn core cells were simulated from their extracted
netlists and the other cells from their schematics with estimated wire loads. The rows pd_vref,
pm_iref, pm_loop_dosed, pm_buffer_dosed, pair_headroom, wakeup_codes, sample_recovery, vdd_loss
and pd_vdd_loss are the project's own. The model, sequencer, reset and flow rows come from the
model, the sequencer's RTL in Icarus and the routed sequencer.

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
     - 1.525
     - error
   * - sink current, 1.54 IS
     - 0.834 uA
     - startup
   * - drain-source voltage over phit
     - 0.987
     - error
   * - loop amplifier unity-gain frequency
     - 331 kHz
     - pm
   * - buffer unity-gain frequency
     - 1.37 MHz
     - pm
   * - READY after EN
     - 44.2 us
     - wakeup
   * - VOUT back within 1 mV after the ADC's kick
     - 4.38 us
     - sample
   * - sensor grounded after VDD falls below 1.08 V
     - 4.45 us
     - vddloss
   * - VDDA charge when VDD is lost in power-down
     - 2.5 pC
     - vddloss

The plots below are from the wakeup bench at tt on the extracted core (make plots on commit
04451fb, whose cells and benches wakeup and model equal those of 50cacb9). The first gives VDDA -
VOUT - \|VT\| over the first 50 us after EN with the 1 mV band, and the second the whole reading.

.. image:: settling_tt.png

.. image:: wakeup_tt.png

The UICM fit of the reference sensor at tt, from the same run, is shown below.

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
     - READY
   * - vout
     - output real
     - VOUT, V, NaN when unknown
   * - idda
     - output real
     - VDDA current, A

The model follows the equations below, where RELEASE is the sequencer's own signal.

- Settled output: VOUT = VDDA - (VOS_V + GAIN (\|VT\| + dV_trim)).
- Trim: dV_trim = SLOPE_N phit (F(if) - F(3)), where F is the UICM relation of the sensor at
  VDS = phit and if is the forward level at which the sensor carries 1.54 IS (50 + code) / 82.
- Approach: VOUT is at VSS in power-down and leaves it at RELEASE with one time constant, set so
  that it is within 1 mV of its settled value T_WAKE_US after RELEASE.
- Current: IDDA_PD_A in power-down and IDDA_ACTIVE_A from RELEASE on.
- Supply rules: VDD or VDDA out of range with EN high, either above its range at any time, EN
  unknown, or EN rising within 10 us of VDD entering its range, prints a message, and VOUT and
  idda turn NaN and READY x until EN falls with both supplies in range.

Bench model takes the parameters at each corner from transistor runs of mvx_analog at that
corner: VOS_V and GAIN from the readings at the 0 and 300 mV shifts against the sensor's fitted
\|VT\|, SLOPE_N from the fit, T_WAKE_US and both currents from the same runs. It writes them to
model_params.txt in its run folder, with the iverilog command that used them, so a corner's model
can be compiled by hand. The defaults in the source are the tt parameters of the sign-off run named
in section 5. A host bench sets them with iverilog -P or by parameter override.

The model's agreement with the transistors (row model) is the largest VOUT difference at six
shifts from 25 to 275 mV from which no parameter was taken. The plot below shows both at tt.

.. image:: transfer_tt.png

The trim term and the approach are not compared with the transistors by a row, and the model
holds no supply sensitivity of VOUT other than VDDA itself.

The full dose linearity (make linearity) runs the model over 16 steps of 20 mV at each corner,
with the parameters of the sign-off run, and adds the largest distance of the eight transistor
readings of bench model from their own line.

.. include:: linearity.rst

8 Sequencer
===========

rtl/mvx_seq.sv holds the wake-up sequencer: a two-flop synchroniser on EN, RELEASE, START and a
settling count to READY, all cleared at once by EN low. It goes through the kit's stock
OpenROAD flow by flow/run.py, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners repaired together, and is then timed at each corner alone with its routed parasitics and
a 5 % derate on cells and nets. EN is asynchronous. Its clear is held to 10 ns and its release
needs no timing, because at EN's rise only the first synchroniser stage can see its input differ
from its reset value. The routed block's timing is listed below, from bench flow in the run named
in section 5.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack
     - 9.18 ns
     - 9.65 ns
   * - worst hold slack
     - 0.409 ns
     - 0.142 ns

The routed block has 43 cells (11 flops) on a die of 8809 um2 (core 3320 um2), with no routing,
DRC or antenna violation and no unrouted net. The worst setup path is the 10 ns bound on EN's
clear, and the register-to-output paths have about 800 ns of slack at 1 MHz.

9 Noise
=======

VOUT's noise is an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in transient. Bench noise settles the analog core with its 2 pF load, pins that
operating point with nodesets and integrates VOUT's noise from 1 Hz to 10 MHz. The estimate is
listed below, from make figures on commit 50cacb9 (extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - VOUT noise, 1 Hz to 10 MHz
     - 100 Hz to 10 MHz
     - Density at 1 kHz
   * - tt
     - 325 uV rms
     - 324 uV rms
     - 639 nV/rtHz
   * - ss_cold
     - 321 uV rms
     - 320 uV rms
     - 601 nV/rtHz
   * - ff_hot
     - 355 uV rms
     - 354 uV rms
     - 689 nV/rtHz
   * - sf_cold
     - 311 uV rms
     - 310 uV rms
     - 578 nV/rtHz
   * - fs_hot
     - 342 uV rms
     - 341 uV rms
     - 717 nV/rtHz

At tt the loop amplifier gives 37 % of the noise power, the buffer 36 %, the phit generator 14 %,
the reference 7 % and the sensor's array 6 %. The largest single sources are the rhigh nulling
resistors of the buffer (92 uV) and of the loop amplifier (76 uV), then the PMOS fold sources of
both amplifiers (about 60 uV each).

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
       300 mV shift. Four power-down windows, two before and two after the read.
   * - wakeup_codes
     - wakeup at trim codes 0 and 63 at ss_cold
   * - error
     - mvx_analog settled by a transient, against the UICM fit of a second mvx_array swept alone
   * - gain
     - error's method at the fresh threshold and after the 300 mV shift
   * - startup
     - the analog core behind its VDD detector and level shifters, a start from power-down, a
       restart 2 us after RELEASE falls, and a recovery after GC is pulled to VDDA for 1 us
       through 1 kOhm 20 us after START
   * - sample
     - the analog core one cycle after READY time, 2 pF precharged to VSS and then to VDDA
       closed onto VOUT through 1 kOhm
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
     - mvx_analog at eight shifts from 0 to 300 mV, the model's parameters from the 0 and 300 mV
       runs, and the model in Icarus at the other six
   * - seq
     - the model with the sequencer's RTL in Icarus through the sequences of section 4.4, and a
       reset test from unknown inputs and state
   * - flow
     - the sequencer through the kit's stock OpenROAD flow, timed at the slow and fast Liberty
       corners with a 5 % derate
   * - noise
     - .noise of the analog core at the settled point, pinned by nodesets (make figures)
   * - vddup
     - mvx_analog at trim code 63 as VDD comes up, with a 0.5 ns maximum step (make figures)

Dose is emulated by setting the kit's sg13g2_hv_pmos_vfbo to 0.7201, which shifts every
sg13_hv_pmos alike by about 0.30 V. The imposed shift is the change of the sensor's fitted \|VT\|.

A transient that stops with "timestep too small" is run again with the KLU solver, then with a
truncation tolerance of 1, and each retry is written to the bench's log. The circuit and the
models stay the same.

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
   * - startup_divert_narrow
     - the start-up's divert device a tenth of its width, so part of the kick flows while the
       macro reads and the model's gain and offset move
     - row gain
   * - seq_ready_early
     - READY one CLK edge early in the sequencer's RTL
     - row sequencer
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
signoff/core.toml` on commit 8054484.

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

One item stays open, and signoff/pending lists it. Some whole-macro transients still stall with
"timestep too small" at the reference's own regenerative start and finish on a retry with the
KLU solver or a tighter truncation tolerance (section 10), most often in the model bench.

Bench startup also holds the reference at its zero state until 2 us after START ends, so that the
sink comes up with the gate still high, and prints the time from letting it go until VOUT is
within 1 mV (late_sink_us). The loop recovers at every corner, within the range of the other
start-up cases.
