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

Two kinds of stall were seen, each as "timestep too small".

- With the default maximum step of a 310 us run (6.2 us), the wake-up transient stopped at the
  VDD ramp. Every transient now has a 200 ns maximum step.
- During the reference's kick, runs at some trim codes stopped with the Newton iteration failing
  at a node carrying only gate charge. A floating node between two stacked start-up switches made
  it more likely, and the start-up switch became one device (mvx_ref, xsu). The stall remained at
  other codes. It went away with a larger absolute current tolerance, a larger gmin, or a shunt
  conductance on every node. The configuration sets rshunt = 1e14 ohm, which adds 33 fA per node at
  3.3 V (tens of pA for the whole macro, against the 100 nA power-down limit) and removed the stall
  at codes 0, 15, 31, 47 and 63 and in the dosed wake-up run.

## 5 Power-down figures below the sign-off unit check

pd_sensor_mv and pd_vref_mv come out near 0.1 uV, which the sign-off reads as a missing unit
prefix on a 1 mV row. They are the true figures, so the wakeup bench lists them in as_printed.
