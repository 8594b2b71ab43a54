# majvtx design failures

Each entry is a failure met while designing, with its cause and its fix. Figures name the bench and
corner that gave them.

## 1 Reference relaxed slowly after its kick

The first mvx_ref hung every output mirror (sink, trim and bias copies) on the loop's own NMOS
diode. That node carried about 233 fingers of 10 um2, near 11 pF, and was fed by I4 of 91 nA
inside a positive-feedback loop. After START the current overshot about 13 times and relaxed with a
time constant near 4.5 us, so it took 25 us to come within 1 % (scratch transient of the reference
alone at tt).

The fix is a replica of the PTAT diode (four more units in mvx_array) that carries 2 I4 out of the
loop into its own NMOS diode DR, which feeds every output. The loop's diode now carries 63 fingers.
Bench startup at tt gives 14.3 us.

## 2 Buffer phase margin of 43 degrees

With a 27 kOhm nulling resistor the buffer into 2 pF showed 42.8 degrees at tt (bench pm). The
zero sat far above the crossover. The resistor became 136 kOhm (rhigh, 0.5 um by 50 um), which puts
the zero near 1.2 MHz. Bench pm then gave 74.8 degrees at tt and 58.4 degrees at ff_hot.

## 3 Phase margin read against the lowest frequency

The first pm bench subtracted the loop gain's phase at 10 Hz, but the dominant pole sits near
10 Hz, so the margin read 45 degrees high (141 degrees for the loop at tt). The sweep now starts at
10 mHz and the phase is taken as it is, with a check that the loop gain is positive there.

## 4 Transient stalls in the whole-macro benches

Three kinds of stall were seen, each as "timestep too small".

- With the default maximum step of a 310 us run (6.2 us), the wake-up transient stopped at the
  VDD ramp. Every transient now has a 200 ns maximum step.
- The first operating point of a run that starts with both supplies up failed at -20 C (bench
  drift at tt). The fixtures now ramp VDDA and VDD from zero over 1 us, as a real power-up does.
- During the reference's kick, runs at some codes and corners stopped with the Newton iteration
  failing. A floating node between two stacked start-up switches made it more likely, and the
  start-up switch became one device (mvx_ref, xsu). The stall still came and went with small
  changes of the step sequence (a larger absolute tolerance, a larger gmin, another pivot
  threshold or the KLU solver each removed it at one code and not at another), and the settled
  waveforms of the runs that passed show nothing out of the ordinary. The configuration sets
  rshunt = 1e14 ohm, which adds 33 fA per node at 3.3 V (tens of pA for the whole macro, against
  the 100 nA power-down limit), and the command benches run a stalled transient again with the
  KLU solver, then with KLU and the maximum step times 0.85 and 0.65. The circuit, models and
  device options stay the same, and a run that still stalls fails its bench.
- A dump of every node at a stall at ff_hot (bench error, 1.44 us) showed the cause. The VDD
  detector's input X crosses mid-rail at nA some microseconds after power-up, and its Schmitt
  trigger then snaps with nothing but gate capacitance on its inner node. The stall time followed
  that crossing, which explains why it seemed random. A 54 fF MIM capacitor on the trigger's
  inner node (mvx_vddok, xcy) slows the snap to tens of ns. Four decks that had stalled (error at
  ff_hot and ss_cold, trim at tt at codes 30 and 31) then ran at maximum steps of 200, 170, 130
  and 100 ns, 16 runs with no stall.
- One stall did not move with any of that: gain at sf_cold after the 300 mV shift stopped at
  0.207 us, during the supply ramp, at the RELEASE input. Changing the length of the level
  shifter's hv PMOS input inverter moved it, so the shifted hv PMOS model at that bias was the
  trigger. The input inverter lives on VDD, so it now uses the kit's 1.2 V devices
  (sg13_lv_pmos and sg13_lv_nmos), which the dose emulation does not touch, and the devices drawn
  at the hv NMOS's shortest length (0.45 um) in mvx_ls and mvx_sw moved to 0.5 um. Six decks that
  had stalled, each at maximum steps of 200, 170 and 130 ns, then ran with no stall.
- The next sweep over the corners still stalled in four runs of 30 (error and gain at fs_hot,
  drift at ff_hot and ss_cold), each time at the first node of the netlist. Taking out any one
  block of mvx_analog removed the stall, so no single device caused it. The KLU solver ran three
  of the four decks, and KLU with a maximum step of 170 or 130 ns ran the fourth. That is the
  retry order of the command benches.

## 5 Sensor drain pushed above its well during START

With the gate pulled to the source at START, the sensor's Cgd coupled its floating drain up to
0.5 V above VDDA at sf_cold (bench pm, 4.01 us), forward-biasing the drain junction until the
sink started. At ss_cold the loop amplifier's output stage also fought the START switch and held
the gate 1 V below the source. START now closes a third switch from the source to the drain
(mvx_sw, xstd), and HOLD_H of the loop amplifier (its START input) turns its output NMOS off.

## 6 Power-down figures below the sign-off unit check

pd_sensor_mv and pd_vref_mv come out near 0.1 uV, which the sign-off reads as a missing unit
prefix on a 1 mV row. They are the true figures, so the wakeup bench lists them in as_printed.

## 7 UICM fit window cycling

At ss_cold and 55 C (bench drift) the fit's window of if = 0.1 to 30 never settled: one row on
its edge fell in and out on alternate passes, and the fit refused the curve after 20 passes. The
fit now detects a repeated window and fits once more over the rows common to every window of the
cycle.

## 8 Sensor left released for hundreds of microseconds after VDD loss

The VDD detector's input X is pulled up by a copy of its 0.3 nA bias against about 33 fF. With EN
high after READY and VDD falling to 0 over 5 us, VDDOK_H fell 261 us later at tt and 303 us later
at ss_cold. Until then the level shifters held the sensor released, VDDA drew 8.5 uA, and up to
22 uA while X crossed the trigger's mid-rail.

mvx_vddok now takes REL_H from the RELEASE level shifter. While the macro is released, a mirror
from the detector's own bias (xbn, xbp, xbx) adds 40 to 90 nA of pull-up on X, and a wide NMOS on
VDD (xbd) adds pull-down, both switched by REL_H. X then crosses the trigger within about 3 us of
VDD falling below the detector's threshold. The extra pull-down keeps the released threshold at
least 75 mV below the rising threshold at every corner (75.1 mV at ff_hot to 109.6 mV at ss_cold,
rel_margin_mv of the detector's block deck at the five corners on commit 574c11b; an earlier
scratch transient gave 85 mV), so the detector cannot release the macro
again once it has forced power-down. Both switches are open in power-down. Bench vddloss then gave
5.8 us at tt and 6.1 us at ss_cold from VDD crossing 1.08 V to every sensor terminal below 1 mV.
After the slower detector edges of section 12, the sign-off run of commit 289bce2 gives 6.4 us at
fs_hot, the worst corner. The peak of its 50 ns average VDDA current (103 uA at ff_hot) comes from the
core's own power-down edge. While the trigger crosses, VDDA draws up to 28 uA at sf_cold, active
current included, for about 1 us.

## 9 Error sigma led by the reference's NMOS mirrors

The 50-sample error run at tt gave 4.68 mV on 49 samples. A sensitivity run (a 5 mV threshold
step on one device at a time in the settled error transient at tt, scaled by each device's
mismatch sigma) put the largest shares in the loop mirror of mvx_ref (xn3 2.1 mV, xn4 1.8 mV,
xn1 0.6 mV), in the loop amplifier (pair 1.3 mV, fold sources 1.3 mV, mirror load 1.1 mV) and in
the PTAT pair of mvx_array (1.2 mV). The loop mirror's fingers went from 1 um to 4 um wide, and
every PMOS mirror device of mvx_ota became two 10 um devices in series, because in strong
inversion only a longer source lowers its offset at the input. The 50-sample run then gave
3.41 mV, and 3.48 mV with every later change (sign-off run of commit 289bce2). Two tries were dropped. A pair of twice the area cost the buffer 8 degrees of phase
margin at ff_hot (bench pm, 49.8 degrees), and a mirror load of four devices in series put its
pole near the crossover (bench pm at ff_hot, loop 56.7 and buffer 55.5 degrees).

## 10 Reference start-up kicked forty times its current

The one-cycle start-up sourced about 3.8 uA into DP against a settled I4 of about 95 nA. GC fell
0.8 V in about 100 ns, the overshoot set the start time, and nothing restarted the reference after
START. The start-up is now armed while REL_H is high. A 1 um by 50 um PMOS (five devices in
series) sources 1.4 uA into DP until copies of M2 and M3 in series, mirrored up 72 times, take it
to VSS at about a quarter of the settled current. With 0.7 uA the start took 25.8 us at ss_cold
and the wake-up 37.6 us (benches startup and wakeup), because the larger loop mirror of section 9
needs more charge. With 1.4 uA the sign-off run of commit 289bce2 gives a start of 27.6 us at
fs_hot (after the pull on GC) and a wake-up of 29.1 us at ss_cold. The error at tt is unchanged
(bench error, 0.052 mV).

## 11 Phase margin taken at the reference's zero state

With the core extracted, the pm bench's operating point fell to the reference's zero state at
ff_hot (iref 8 pA against 1.03 uA in the transient) although every node had its nodeset. Newton
stopped at its default of 100 iterations, and gmin and source stepping then found the zero
state. The AC decks set itl1 = 5000. With 1000, the op at tt after the start-up of section 10
came back at 1.16 uA against 0.834 uA, a point that a transient started from it leaves within
1 us, and the row pm_iref flagged it.

## 12 Transient stalls traced to a NaN in the PSP model

Stalls reported at node RELEASE (or START) were a NaN from the PSP103 model, not a trouble of that
node. The model has no voltage limiting, so a Newton step on a node loaded only by gate capacitance
overshot to tens of volts, and its internal bulk nodes then ran off until the model returned NaN.
After a failed step the simulator restarts the OSDI devices from the last iterate, so every smaller
step failed as well, and the node named in the message is only the first node of the netlist after
the sources. This was found with a read-only wrapper around the model's evaluation that logged the
largest node steps of each Newton iteration (scratch runs of the error transient, 50 mismatch
samples at tt, 7 of them stalled).

Two events started it, both within one time step of 100 to 200 ns. During a supply ramp of 1 us,
the level shifters' enable node OKB floated low until its PMOS reached threshold and then snapped
to VDDA. Just after RELEASE, the VDD detector's trigger and its buffer switched while the detector
was still deciding that VDD had come up, because the fixtures raised RELEASE 1 us after VDD. A
14 fF MIM capacitor from VDDA to OKB (mvx_ls, xcok) now holds the force from the first volts of
VDDA. The trigger's capacitor grew to 216 fF, and 54 fF on the buffer's inner node and 150 fF on
VDDOK_H give edges of tens to hundreds of nanoseconds (mvx_vddok). The fixtures now ramp VDDA over
10 us, then VDD, and raise RELEASE 11 us after VDD is in range, as the pin rules of the datasheet
ask, with the trim inputs following VDD up. The error bench's 50-sample run at tt then needed no
retry (signoff sim at tt, and again in the sign-off run of commit 289bce2). The retries of the
command benches stayed as a fallback until section 27 removed them.

One kind of stall remains. In the sign-off run of commit 289bce2, drift at tt and fs_hot (at
-20 C and 0 C), gain at ss_cold after the shift and pm at sf_cold each needed a KLU retry. The
drift stall at tt falls 1.5 us after RELEASE, while the reference takes off and GC falls by 0.8 V
within about 0.3 us (scratch rerun of the drift deck at -20 C with a 5 ns maximum step). It was
listed in signoff/pending until the truncation tolerance of 1 of section 27, after which no
sign-off run has shown it, and the row left the list.

## 13 Buffer phase margin at ff_hot

On the extracted core the buffer kept 57.9 degrees at ff_hot (bench pm), where the kit's bcs
resistance puts the nulling zero of the 50 um rhigh highest. The resistor became 65 um long. Bench
pm then gave 64.6 degrees at ff_hot and 70.2 at ss_cold (wcs resistance). At 80 um ff_hot reached
69 degrees but ss_cold fell to 59.6.

## 14 Sequencer floorplan stopped in the power grid

The stock flow stopped at the floorplan with PDN-0185. The kit's grid places its TopMetal1 straps
at an offset of 13.6 um and a pitch of 75.6 um, so a core narrower than about 54 um holds none. At
40 % utilisation the sequencer's core was 43 um wide. flow/config.mk sets a utilisation of 22 %,
which gives a core of about 58 um.

## 15 Sequencer routing took 27 iterations

With the platform's own tracks the detailed router needed 27 iterations and 76 s to clear one
Metal3 spacing violation between the VDD rail and the net start. flow/tracks.tcl sets pitches of
0.48 um in x and 0.42 um in y on Metal1 to Metal5, and flow/fastroute.tcl a layer adjustment of
0.3. Routing then took 7 s and the whole flow 59 s in place of 132 s.

## 16 An empty router report read as a clean route

The router leaves its DRC report empty when the route is clean, so a count of its lines could not
tell a clean route from a report that was never written. flow/run.py takes the count from the
metric detailedroute__route__drc_errors of the route step and fails when the report disagrees.

## 17 Noise run refused without an AC input

The first noise deck stopped with "Noise input source vdda has no AC value", because the steady
fixture's VDDA source carries none. benches/noise.py sets it with `alter vdda acmag=1` before
.noise. ngspice also refuses .noise under KLU, so the noise deck runs the sparse solver and never
takes the KLU retry.

## 18 ngspice's device noise totals did not match the spectra

In ngspice 45 the integrated total that the noise2 plot gives for each PSP transistor and rhigh
resistor disagreed with the integral of that device's own spectrum, by factors of 1.7 to 69
(xbuf.xrz read 5.84e-7 V2 against 8.47e-9 V2), and the 314 totals summed to thirty times the
output total. The per-source totals and plain resistors agreed. bench noise integrates each
device's spectrum itself and fails when their sum misses ngspice's own output total by more than
1 %.

## 19 Released path of the VDD detector never run in its deck

benches/blocks/vddok_tb.sp tied REL_H to VSS, so the detector's released threshold and its fast
response were never simulated there. The deck now shifts a RELEASE driver into REL_H through the
first of its eight load shifters, as mvx_analog does, and prints the released threshold, its
margin below the rising one and the response time.

## 20 Detector drew microamperes when VDD was lost in power-down

With EN low, the detector's node X rose at the 0.3 nA of xpx alone after VDD fell, so it spent 100
to 300 us in the conducting range of the Schmitt trigger while the trigger drew microamperes. The
power-down case of bench vddloss gave 7.2 to 17 uA over the worst 50 us and 595 to 2150 pC at the
five corners. The first two stages of the trigger are now starved by mirrors of the detector's
bias, and an unstarved path enabled by the following stage holds each state and gives the
hysteresis. The same case then gave 32 to 55 nA and 1.9 to 3.1 pC (scratch runs of bench vddloss
at the five corners), and the project's row pd_vdd_loss holds it at 100 nA.

## 21 Stalls in the rebuilt trigger

Early versions of the starved trigger stalled the detector's block deck (5 us maximum step) at
ff_hot, tt and fs_hot as they snapped, for the cause of section 12: small inner nodes, and a
full-drive pull-down switched by REL_H, moved by volts within one step. MIM capacitors of 6 to 54
fF on every inner node and a 20 to 80 nA mirror (xsbm) as the released pull-down removed them at
the benches' 200 ns step. The block deck still stalled in 6 of 70 scratch runs with shifted 1 to 2
ms ramps at its 5 us step (2 of 70 with the old trigger), most at sf_cold.

## 22 AC operating point latched after the detector's change

Once the detector's trigger held its states by feedback, the operating point of bench pm at tt
(and of its crossing ss_bcs) left its nodesets: Newton missed them, and the stepping that followed
landed with the loop latched, the sensor's gate at 0.83 V in place of 2.62 V and the sink 40 %
high, so row pm_iref failed at 40 % (sign-off run of commit 04451fb). The same deck with KLU, or
with gmin and source stepping off, found the settled point. Bench pm now solves the operating
point again with KLU, then without stepping, whenever it misses the settled sink current by more
than 0.5 %, and says so in its log. Its row still fails if every solver misses.

## 23 Reference start limited by its loop mirror's gate

The loop mirror of mvx_ref hung about 12 pF of NMOS gate on DP, which I4 of about 90 nA charged
with a time constant near 5 us. After GC was let go in the disturbed case of bench startup, the
sink current dipped 58 % below its final value and crept back, and start_us reached 31.8 us on one
of four mismatch samples at fs_hot against the 30 us limit. A follower (xnf) now drives the mirror's
gate line NG with its own current, set by a compact diode outside the ratio (xnd), so DP sees only
drains and 1 pF (xcdp) that keeps the follower's local loop below the pole of NG. The slow mode of
the loop then sat on GP, and 2 pF from VDDA to GC (xcgc) halved the overshoot as the loop takes off
(scratch start-up runs at fs_hot with 1 to 4 pF). Bench startup then gave 12.3 to 16.7 us over the
five corners (run named in the results record).

## 24 Kick node leaking into DP after the kick was switched off

Once RUN_H switched the kick source off, the kick node floated near 1.5 V and leaked through the
one-way device xsi into DP, a current that decayed over tens of microseconds and held the sink
current about 1 % high 20 us after START (scratch start-up run at fs_hot). RUN_H now also holds the
kick node at VSS (xsk).

## 25 Loop slew waited for the amplifier's bias line

With the reference fast, the loop amplifier's PMOS bias line still started from VDDA and was pulled
down by its 0.2 uA alone. Its 4 pF of mirror gate took about 10 us to reach its operating point, and
the sensor's drain sat at VSS with no sink current for 11 us after START (scratch start-up run at
fs_hot). HOLD_H, which is START in the loop amplifier, now pulls the line down through a long NMOS
(mvx_ota, xdn5), whose current the mirror's own diode limits to a few microamperes. The loop then
closed 5 us after START at fs_hot.

## 26 Stalls below the release switches of the new start-up

The first comparator and kick chains of section 23 stalled at RELEASE's rise in bench startup at
tt and ff_hot. A run at a 2 ns maximum step showed the nodes just below each switch driven by RELB_H
(kick1, ks1, run1 and kick2) reaching -6.6 V in an accepted solution: only drains held them, and
the release edge coupled into them through the switches' gates. Each now carries 24 fF to VDDA, and
KS and RUN_H carry 100 fF with 10 um long drivers, so that they cross over hundreds of nanoseconds.

## 27 One attempt per transient

The retry ladder of the command benches (section 12) was removed, so a stall now fails its bench.
With the circuit changes of sections 23 to 26, a run of every bench at the five corners (scratch,
one attempt each) stalled once in 60 transients: drift at ff_hot at -20 C, 14.5 us into the VDD
ramp, where the VDD detector's trigger flips within one 200 ns step. The stall moves with the step
sequence, as section 4 found, and no node of the detector moved faster than 10 V/us in a rerun at a
2 ns step. The sign-off configuration now sets a truncation tolerance of 1 (trtol) for every
simulation, so the time step follows a node that moves by volts in place of stepping across it.
Scratch runs of bench startup at the five corners took about 1.5 times as long with it. The
retry ladder's last two rungs used the same setting.

## 28 The flow passed with the new input unconstrained

Once ANALOG_OK was on the sequencer, both timing sessions of bench flow reported one input port
without set_input_delay and one unconstrained endpoint, ok_sync[0]/D. flow/run.py still printed
its figures and the three flow rows were met, because it failed on errors only (bench flow at tt).
constraint.sdc now gives ANALOG_OK the treatment of EN, and run.py fails on every check_setup
warning that counts ports, endpoints, flops or loops left out. The same bench then gave no warning.

## 29 The model's trim ran on every Verilator evaluation

Built with Verilator, the model's testbench took 8.7 s of CPU time for 1 ms of simulated time,
against 0.06 s in Icarus. The trim term, two nested bisections, sat in a combinational block, which
Verilator evaluated again with the model's other logic. As a process that waits on TRIM, SLOPE_N
and TEMP_C it took 6 ms, with the same readings (scratch Verilator build of the model's testbench).

## 30 Icarus compared garbage in a case on a string

The parameter reader's first form chose the parameter with a case statement on the name. Icarus 13
compiled it, then gave "VVP ERROR: %cmp/u operand width mismatch" at run time and matched the wrong
branch, so the tt file stopped with "GAIN given twice" (bench model at tt). The name is now mapped
to an index by a chain of string comparisons.

## 31 $error stops a Verilator simulation

Verilator's run-time default stops at the first $error, where Icarus prints it and goes on. The
model keeps $error for misuse, and the datasheet tells integrators about +verilator+error+limit+N.

## 32 The wake-up bench dropped EN inside READY's hold

Once READY waited for ANALOG_OK, the sign-off run of commit 64ba430 gave no value for the rows of
bench wakeup at ss_cold: "EN falls before the 100 us hold after READY ends". The bench's timeline
still had EN fall 150 us after its rise, set when READY came at a fixed count. EN now falls at
250 us (170 us after its rise), VDD at 295 us and the run ends at 330 us; bench vddloss loses VDD at
160 us in place of 140 us. Bench wakeup at ss_cold then gave READY 51.2 and 52.2 us after EN
(fresh and dosed sensor) and a ready margin of 28.8 us (signoff sim, this release).

## 33 A start-up that never starts stopped its bench

A sense mirror drawn ten times its width (the planted fault startup_release_early) lets RUN_H
switch the kick off at about 3 % of the settled current. The reference then stayed near zero at
fs_hot and still crept at tt, and bench startup stopped with "reference did not start" or "signal
never settles inside the window", which is a bench that cannot run, not a start-up that fails its
row. Bench startup now gives start_us as the window's length, a lower bound, with started = 0, when
the sink current is below 0.1 uA or still outside 1 % of its tail at the window's end. With the
fault it gives start_us = 50 us at tt, ss_cold, ff_hot and fs_hot and 40.1 us at sf_cold, where
the reference starts late (the fault's run in .ci/run on a clean clone of commit 90ac668). A
scratch variant with the sense mirror three times its width still started in 18.9 us at fs_hot
(signoff sim of bench startup on a patched copy), so the row catches a slip of ten, not of three.

## 34 The power-down case of bench vddloss stalls on some machines only

In CI on commit 4c5a1aa and in the sign-off run of commit 64ba430, the power-down case of bench
vddloss stopped with "timestep too small" at tt and two more corners. On this release's design
machine (AMD EPYC) the same deck at tt ran in one attempt, three times alone and four times beside
other runs, with the same 5811 time points each time, and in one attempt each with eight other
step settings (print step 25 to 60 ns, maximum step 100 to 250 ns). The cause is not found; the
known stall site of this circuit is the VDD detector's trigger (section 27), which flips in this
case as X rises at 0.3 nA after VDD is lost. Another is the level shifters' latch: when VDDOK_H
falls, the power-down force flips the latch of each high trim bit in about 2 ns, and the trim lines
carried no wire load, so their latches' outputs held only gate and drain capacitance. They now
carry an estimated 20 fF each for their 100 um to the sink's switches, which the schematic lacked
anyway. Bench vddloss then ran in one attempt at tt (signoff sim, this release); at ss_cold,
ff_hot, sf_cold and fs_hot it had run in one attempt before the change, and in .ci/run on a clean
clone of commit 90ac668 on the same machine it ran in one attempt at all five. Whether this was
the stall of the other machines is not shown until a run there.

## 35 The start-up comparator switched three times, and a weak sense mirror oscillated

KS, the comparator's input, waited at VSS in power-down. At the release RUN_H therefore rose at
once, switched the kick off and drove ANALOG_OK high for 0.3 to 0.5 us, then fell as the
comparator's source charged KS, and rose again once the loop ran (a scratch copy of bench startup's
first deck at tt on commit 20e8f6c: rises at 0.14 and 3.12 us after RELEASE, a fall at 0.77 us).
The comparator had no hysteresis either, so with the sense mirror at a tenth of its width (the
planted fault startup_divert_narrow) KS hovered at the NOR's threshold, the kick switched on and
off while the macro read, and the simulator stepped at about 12 ps until the sign-off's time-out.

KS now waits at VDDA, and a second mirror leg of three times the first, switched by RUN_H, holds KS
down once RUN_H is high. With the legs at the first mirror's 4 um length, the sense node's 0.9 pF
discharged through its diode alone after GC was pulled up, and the kick returned 6 us late
(start_disturbed_us 20.2 us at tt, 23.8 us at fs_hot, signoff sim of bench startup). The sense
diode and both legs are now drawn at 1 um length with the same W/L. Bench startup then gives one
rise of RUN_H in every start at the five corners, and start_us of 12.2 to 17.3 us (worst ss_cold),
against 16.8 us before (signoff sim of bench startup at the five corners on commit aadbdd7).

With the hysteresis, the weak sense mirror trips once the kick has driven the loop above its
settled current, and then stays tripped, so the macro reads correctly with that fault at every
corner (start_us 13.4 to 18.4 us on a patched copy). The fault is kept, and listed as a miss. The
fault startup_sense_gp_only, which the old comparator tolerated, is now caught: with GP alone
sensed, the held sense current keeps RUN_H high after GC is pulled up, and start_us reaches 32.5
to 50 us at four corners.

The sign-off run of commit ac7c965 gave error_sigma 2.84 mV on its 50 samples at tt, against 3.33
mV in that of commit 90ac668. The nominal fit at tt did not move (fitted |VT| 0.6766 V, n 1.502 and
sink current over IS 1.503 in both runs), and the cause of the change was not traced. mvx_ref
gained two devices and changed three, so the samples' mismatch draws need not be the same, and a
sigma from 50 samples has a standard error near 10 %, so the two figures differ by about 1.5 of it.

## 36 Two decks failed at sf_cold once the start-up comparator changed

In .ci/run on a clean clone of commit 1cc3be6, the first with the comparator of section 35, two
decks at sf_cold failed that had run at every corner before. Every other deck ran in one attempt.

Bench pm's operating point, pinned by nodesets from the settled transient (pm_ac_fresh), failed
in Newton, gmin stepping, source stepping and the transient fallback, where the default solver had
converged before. The same deck with KLU, or without stepping, reached 0.7154 uA, the settled sink
current. Bench pm already changed the solver when the point landed elsewhere. It now also does so
when the operating point fails, and fails only when every solver fails. signoff sim of bench pm at
sf_cold then met every pm row (72.7 to 79.4 degrees).

The power-down case of bench vddloss stopped with "timestep too small" at 578 us, 473 us after VDD
was lost, with "trouble with node trim0", as the third stage of the VDD detector's trigger flipped.
The deck stopped at the same point outside signoff with the sign-off's start-up file and with
another. TRIM0 is a VDD-side input of mvx_analog, and those inputs carried nothing but gate
capacitance behind the bench's 1 kOhm driver, though each runs about 100 um from the macro's pin
to its shifter. They now carry an estimated 20 fF each, and the deck runs to its end. The same
deck without the loads also ran to its end with a maximum step of 170 ns in place of 200 ns, so the
missing load is not shown to be the stall's only cause, which stays the sensitivity of section 34.

The stall was not removed. make crossings on commit ac7c965 met it again at the crossing
ss_cold_high (ss, -20 C, VDDA 3.6 V, VDD 1.32 V), at 617 us with the same node named, and
signoff/pending lists that crossing.

## 37 Twelve minutes a corner for the whole-macro transients

.ci/run on commit ac7c965 took 83 minutes: bench model took 30 minutes at ss_cold and bench
wakeup 16, with every other corner's runs beside them. Scratch copies of four of that run's decks
at ss_cold (model_tran_0mv, wakeup_fresh, startup and vddloss_pd_fresh) ran 4 to 7 times as fast
with the KLU solver and the default truncation tolerance, on the same number of accepted time
points and with the same last values to ten digits: model_tran_0mv 128 s to 20 s, and error_tran
111 s to 18 s (KLU alone, 35 s; the default tolerance alone, 71 s). make sim with both (every
bench at tt on 8 cores) took 6 minutes, with its rows at tt within their noise of the sign-off
run of commit ac7c965 (pm_buffer 74.00 to 73.84 degrees, startup 14.35 to 14.30 us).

A sign-off run with both, started on this release and stopped after 7 minutes, had already
stalled ("timestep too small") in four decks: error_tran of mismatch samples 8 and 50 at tt,
model_ok_300mv and pm_settle_dosed at ff_hot. That is the sensitivity of sections 4 and 27 again.
This release therefore keeps the default solver and the truncation tolerance of 1 of section 27
for every run; every transient now goes through one helper with a point budget, which makes KLU a
one-line change once its stalls are understood. CI's time stays open.

## 38 KLU kept for every transient, with the truncation tolerance of 1

The stalls of section 37 came with KLU and the default truncation tolerance together. A scratch
`signoff run signoff/majvtx.toml --only spec` on commit d8ac72c with KLU added to the sign-off's
options and the truncation tolerance of 1 kept ran every row at every corner, with the 50 error
samples and the 20 start-up samples, with no stall and every row met, in 24 minutes on 8 cores
(180 core-minutes) against 57 minutes (405 core-minutes, loaded) in .ci/run of commit ac7c965.
Bench model took 6.1 minutes at sf_cold against 28, wakeup 3.1 against 16 at ss_cold, and startup
1.9 against 11 at sf_cold. Every transient of the benches now asks for KLU itself (mvxbench's
transient()), so the fits' DC sweeps, pm's operating points and noise's .noise keep the sparse
solver.

## 39 A digital CLK reversed time in the Icarus shim

More than half of the time points of the whole-macro benches (wakeup, vddalate, vddloss, sample) fall
on the edges of the 1 MHz CLK source: each 5 ns edge is a breakpoint, after which the step starts
again from 0.5 ns. A gated d_osc in place of the analog CLK cut bench wakeup's fresh run at tt from
10229 to 943 points, but the run stopped at 82.5 us with "timestep too small" as RELEASE rose; with
1 ns edges on the sequencer's output bridges it ran (4582 points, 34 s against 61 s, every figure
within 0.1 us and 0.01 mV). A scratch signoff sim of the five benches then stopped in sample at tt
and wakeup_codes at ss_cold with "time reversal in Icarus Shim VPI": the oscillator's events fall
between analog points, and when a step after one is rejected the analog time goes back past a
time that d_cosim has already seen. The analog CLK stays, since its edges are analog breakpoints.

## 40 Settled readings from pinned operating points

Benches error, gain, drift, trim and model read VOUT after a whole wake-up, 85 us of transient of
which the release and the loop's settling take most of the points. A steady run in its place
(supplies and controls at their released levels, every node pinned by nodesets from the last point
of one wake-up of the same bench, the operating point solved with 5000 Newton iterations, then 20 us
of transient) was tried in a scratch signoff sim of benches gain, drift, trim and model at the five
corners on this release. The operating point held where the circuit was the one the nodesets came
from (VOUT 2.624387 V at the first and last point at tt), but with the 300 mV shift it failed at every
corner (gmin and source stepping failed, VOUT 1.51 V against 2.32 V after a wake-up), and it failed
or stopped the deck at some corners for the model's other shifts and second VDDA, for trim code 47
from code 31 and for -20 C from 27 C. Without nodesets it failed as well. The readings therefore stay
whole wake-ups, and the benches' time was cut by the solver alone (section 38).

## 41 An ammeter in the VDD pin made the power-down transient crawl

For the README's VDD current, bench wakeup's deck put a 0 V source between VDD and the macro's VDD
pin. The deck is shared by benches vddloss, vddalate, vddphase and sample. In make crossings on
commit 1cc88e9 the power-down case of bench vddloss, where VDD falls to 0 V with EN low, then ran
for more than 12 minutes at each crossing without ending, where the same deck without the source
took 53 s (5708 points) at ff_hot_low; bench vddphase's power-down case crawled in make figures as
well. The source was taken out, and bench wakeup reads VDD's current at the supply itself, which
adds the four gates that model the sequencer's outputs.

## 42 The VDD detector's slow power-down flip stalled bench vddphase at sf_cold

In make figures on commit 0398601, the power-down case of bench vddphase stopped at sf_cold with
"timestep too small" at 549 us, 463 us after VDD was lost, with "trouble with node trim0". That is
the moment at which the VDD detector's starved trigger flips in power-down (vddok_fall_powerdown_us
is 215 to 454 us at the other four corners), and trim0 is the first shifter input that the flip
forces. It is the stall of sections 34 and 36 moved to another deck: the same case of bench vddloss
ran to its end at the five corners in .ci/run and at the five crossings in make crossings on the
same commit, where it had stopped at ss_cold_high on commit ac7c965. The trigger flips over
hundreds of microseconds at a fraction of a nanoampere by design, to keep the power-down charge
small, so the flip itself was not changed. In make figures on commit 26d4042, with the supply monitor
in mvx_aok, the same case ran at every corner, sf_cold included, so its row left signoff/pending.
What moved it is not shown.

## 43 A false OK after a ramp from 0 V

In the first scratch block deck of the supply monitor at tt, the bandgap core sat near a tenth of
its current (VBG about 0.56 V) during a 10 mV/us VDDA ramp from 0 V, and as it restarted at the
ramp's end VBG passed below the divider's tap, so the monitor gave OK at 2.62 V. An NMOS input
pair had the same effect while VBG overshot to 3.2 V at the start, because its output could not
fall below the tail. The comparator now has a PMOS pair, so a high VBG reads as a low level, and
the start-up node's pull-down is a long device, so a copy of IB kicks the core again and holds
the output low while the core carries less than 40 % of its current.

## 44 The PNP emitters stalled the monitor's deck

The block deck of the supply monitor stopped with "timestep too small" at xq1 in power-down (tt),
because the PNP emitters carry only a few femtofarads, and at sf_cold at 3423 us with the time
step at 2.5e-18 s while a slope flag crossed the long input of the output NAND. 14 fF on each
emitter, short gates on the flag inputs and the macro's truncation tolerance of 1 in the deck
made the five corners run. One of ten mismatch samples at ff_hot (seed 0, sample 5) then still
stopped at the deck's second release (4400 us, node xdut.k2), where the kick stack's inner nodes
float as its switch opens; vntol=1e-5 had only moved such a stall to another sample. 3 fF on each
of those four nodes let all ten samples run (signoff sim of bench monitor, ff_hot, seed 0).

## 45 The slope window moved with the corner

The first slope detector set its window with 0.15 um wide current sources against 6 um ones, so
the narrow-width effect moved the ratio with the corner: at fs_hot the falling flag fired on the
0.4 mV/us sweep and stuck, at ff_hot OK stayed low with VDDA still, and at ss_cold a 200 mV dip at
0.5 V/us was missed because the flag was charged by about 5 nA into 45 fF. The window is now built
of one PMOS unit and one NMOS unit, every ratio a count of units, with the flag sources at 7.5 and
10 times I0 and short gates on the flag inputs. The thresholds are 0.67 to 1.64 mV/us over the
five corners and the dip is caught within 0.31 to 0.43 us.

## 46 The READY error counted the reading's own VDDA coefficient

Bench vddrange first compared VDDA - VOUT at each READY rise with its value settled at the end of
the case. On the 1 mV/us ramp at ff_hot, READY rose with VDDA at 2.966 V, and the ramp went on to
3.6 V, so the comparison took in the reading's VDDA coefficient (4.3 mV/V) over 0.63 V and gave
2.37 mV. A READY on a ramp is now judged against the settled value at its own VDDA: the value at
the ramp's end less the coefficient, fitted along the rest of the slow ramp with READY high, times
the VDDA still to come. The same data give 0.36 mV, of which the ramp's lag is most.

## 47 CI over 30 minutes again with the supply monitor

.ci/run on a clean clone of commit 256a2be took 41 min 48 s against 28 min 4 s on commit 0398601.
The spec check grew from 19.4 to 32.3 minutes: bench vddrange adds 45 core-minutes (7.8 to 9.8
minutes a corner, most of it the 1 mV/us ramp from 2.4 V and the wake-ups around it), and bench
pm took 19 core-minutes against 10, because the operating points that it pins from a settled
transient of the macro with the monitor now fail with the default solver at most corners and are
solved again with KLU or gmin steps. The faults took 9.2 minutes, their tail the fault
seq_ok_ignored on bench vddalate (17 core-minutes); that fault now aims at row sequencer, which
fails with it in seconds (16716 failures at tt on a patched copy of this release). Shorter supply
cases and settled operating points for pm are not yet built, so CI stays above 30 minutes.

## 48 Bench noise's settling transient failed its operating point at fs_hot

In make figures on commit 26d4042, bench noise stopped at fs_hot with "Transient op failed,
timestep too small" in the operating point of its settling transient. The bench simulates
mvx_core, which holds none of the cells changed since commit 0398601, where the same corner ran,
and the other four corners gave that commit's figures to the last digit. The cause is not yet
found, and the case is in signoff/pending.
