# majvtx

majvtx is a duty-cycled threshold-voltage extractor hard macro on IHP SG13G2, the total-dose
monitor of a microcontroller. A thick-oxide sg13_hv_pmos sensor sleeps with every terminal at
ground while it is irradiated. When EN rises the macro wakes, holds the sensor in moderate
inversion in its linear region (UICM, if = 3, ir = 1.46, VDS = phit, ID = 1.54 IS), and presents
VOUT = VDDA - |VT| to a 2 pF ADC sampling load, with READY marking a valid reading.

## Block diagram

```
              VDDA                                   VDDA
               |                                      |
        +------+------+    VREF = VDDA - phit   +-----+------+
        |  mvx_phit   |------------------------>| INN        |
        +------+------+                         |  mvx_ota   |  loop amplifier
               | IB_PHIT            D ----------| INP   OUT  |----+---- G
        +------+------+   ISINK    |            +------------+    |
        |   mvx_ref   |------------+                              |
        | (units in   |            |        S (source and well)   |
        |  mvx_array) |      +-----+------+                       |
        +------+------+      | sensor in  |<----------------------+
               | IB_OTA      | mvx_array  |                       |
               | IB_BUF      +------------+                 +-----+------+
               +------------------------------------------->|  mvx_ota   |--+-- VOUT (2 pF)
                                                            | follower   |  |
   EN, CLK --> mvx_seq --> RELEASE, START --> mvx_ls x 8    +------------+  |
               (SystemVerilog)     |          mvx_vddok          ^          |
                                   |          mvx_sw             +----------+
               READY <-------------+
                                   ^
                      ANALOG_OK ---+--- mvx_aok (VDDA in range, reference running)
```

## Views

What a user of the macro gets today, and what is not built yet:

| View | State | Where |
|---|---|---|
| Transistor netlists of every cell | ships | cells/*.spice, one block a file |
| Layout of the extractor core (mvx_array, mvx_pair, mvx_phit) | ships as its generator | layout/core.py writes build/layout/*.gds (make layout); GDS is not committed |
| Sequencer RTL | ships | rtl/mvx_seq.sv |
| Sequencer hardened by the kit's stock OpenROAD flow | ships as its flow | flow/ (make flow); the routed GDS is build/flow/results/ihp-sg13g2/mvx_seq/base/6_final.gds |
| Real-number model with per-corner parameters | ships | model/mvx_model.sv, model/params/ |
| Datasheet, review table, failure notes | ships | doc/ |
| Layout of mvx_ref, mvx_ota, mvx_sw, mvx_ls, mvx_vddok, mvx_aok | not yet | simulated from their schematics with estimated wire loads |
| Top-level layout, LEF abstract, Liberty view, post-layout reading of the whole macro | not yet | |

The drawn core cells take 10 144 um2: mvx_array 6976 um2, mvx_pair 1425 um2 and mvx_phit
1742 um2, as signoff/core.toml measured them in .ci/run on commit 256a2be. The routed sequencer's
cells take 1036 um2 at 27 % utilisation (bench flow, same run). The other analog cells are not
drawn yet, so the macro has no area figure.

## Supplies

The macro draws its VDDA current in the reference, the loop amplifier, the follower and the supply
monitor, and its VDD current only in the level shifters' inputs, the detectors' VDD-side stages and
the sequencer. The table gives the worst over the five corners of the sign-off run in .ci/run on
commit 256a2be (bench wakeup, extracted core), except for the sequencer's power, which is the
flow's report at its slow corner with a 1 MHz CLK.

| Supply | Figure | Typical | Worst | Corner |
|---|---|---|---|---|
| VDDA | active, while READY is high | 10.20 uA | 13.12 uA | ff_hot |
| VDDA | power-down, EN low | 2.89 nA | 7.63 nA | ff_hot |
| VDD | analog part and the sequencer's output gates, active | 0.62 nA | 36.0 nA | ff_hot |
| VDD | the same, power-down | 0.62 nA | 34.7 nA | ff_hot |
| VDD | sequencer, 1 MHz CLK (flow's report_power) | | 1.00 uW | flow's slow corner |

The active figure is the specification's active current, IDDA_ACTIVE_A of the model: the current
once READY is high. While START holds, HOLD_H pulls the loop amplifier's bias line down and its
PMOS mirrors carry several times their design current, so the macro draws several times more: the
largest 1 us average of IDDA in a reading is 58.5 to 108.6 uA over the five corners (datasheet,
section 4.1, bench vddphase, make figures on commit 26d4042). The model's idda holds IDDA_ACTIVE_A
from RELEASE on and leaves that out, so it understates a reading's charge from VDDA.


## Results

The table gives each row with its worst figure over the five corners. It is written by
doc/results.py from a sign-off run, whose commit it names, and doc/results.md adds the crossings
of the specification's ranges and the records made outside CI. Every bench simulated the drawn
core cells from their extracted netlists. The model, sequencer and reset rows come from the
real-number model with the sequencer's RTL in Icarus, and the flow rows from the routed
sequencer. That run was .ci/run on a clean clone of commit 256a2be with an empty HOME, in which
signoff/core.toml ended SIGNOFF PASS and every row of signoff/majvtx.toml was met. One planted
fault, startup_divert_narrow, is not caught, because the start-up comparator's hysteresis
tolerates it, and it and the other open items are in signoff/pending.

<!-- results begin -->
<!-- generated by doc/results.py from build/signoff/majvtx/spec/table.md, commit 256a2be -->
| Row | Limit | Worst | Unit | Corner | State | Netlist |
|---|---|---|---|---|---|---|
| drift | at most 0.1 | 0.026869 | mV/C | ss_cold | met (stretch) | extracted core |
| error | at least -20, at most 20 | -3.3663 | mV | fs_hot | met | extracted core |
| error_sigma | at most 5 | 2.8424 | mV | tt, sigma of 50 samples | met | extracted core |
| flow_clean | at most 0 | 0 |  | tt | met | routed sequencer |
| flow_hold | at least 0 | 0.1271 | ns | tt | met | routed sequencer |
| flow_setup | at least 0 | 8.9298 | ns | tt | met | routed sequencer |
| function | at least -20, at most 20 | -3.9577 | mV | fs_hot | met | extracted core |
| function_tt | at least -20, at most 20 | -1.6438 | mV | tt | met | extracted core |
| gain | at least 0.98, at most 1.02 | 0.99535 | V/V | ff_hot | met | extracted core |
| idda_active | at most 20 | 10.197 | uA | tt | met | extracted core |
| idda_pd | at most 100 | 7.6284 | nA | ff_hot | met | extracted core |
| model | at most 3 | 0.21755 | mV | ff_hot | met | extracted core and model |
| model_vdda | at most 3 | 0.62657 | mV | fs_hot | met | extracted core and model |
| monitor_fall | at least 2.797, at most 2.97 | 2.8391 | V | ss_cold | met | monitor's schematic |
| monitor_fall_mismatch | at least 2.797, at most 2.97 | 2.862 | V | ff_hot sample 4 | met | monitor's schematic |
| monitor_rise | at least 2.797, at most 2.97 | 2.916 | V | ff_hot | met | monitor's schematic |
| monitor_rise_mismatch | at least 2.797, at most 2.97 | 2.9319 | V | ff_hot sample 9 | met | monitor's schematic |
| pair_headroom | at least 0 | 567.76 | mV | fs_hot | met | extracted core |
| pd_grounded | at most 1 | 0.0013672 | mV | ff_hot | met | extracted core |
| pd_vdd_loss | at most 100 | 55.124 | nA | ff_hot | met | extracted core |
| pd_vref | at most 1 | 0.00028457 | mV | ff_hot | met | extracted core |
| pm_buffer | at least 55 | 64.614 | deg | ff_hot | met | extracted core |
| pm_buffer_dosed | at least 55 | 64.34 | deg | ff_hot | met | extracted core |
| pm_iref | at least -2, at most 2 | 3.0158e-05 | % | sf_cold | met | extracted core |
| pm_loop | at least 55 | 67.467 | deg | ff_hot | met | extracted core |
| pm_loop_dosed | at least 55 | 67.113 | deg | ff_hot | met | extracted core |
| ready_after_settle | at least 0 | 20.004 | us | ff_hot | met | extracted core |
| ready_error | at most 1 | 0.55165 | mV | fs_hot | met | extracted core |
| ready_fall | at most 2 | -0.1829 | us | ss_cold | met | extracted core |
| reset | at most 0 | 0 |  | tt | met | model and RTL |
| sample_recovery | at most 10 | 5.9804 | us | ss_cold | met | extracted core |
| sequencer | at most 0 | 0 |  | tt | met | model and RTL |
| startup | at most 30 | 17.166 | us | ss_cold | met | extracted core |
| startup_mismatch | at most 30 | 14.863 | us | fs_hot sample 12 | met | extracted core |
| startup_once | at least 1, at most 1 | 1 |  | tt | met | extracted core |
| trim_error | at least -5, at most 5 | -1.3779 | mV | ff_hot | met (stretch) | extracted core |
| vdd_loss | at most 10 | 5.2833 | us | fs_hot | met | extracted core |
| vdda_late | at most 1 | 1.5513e-06 | mV | ff_hot | met | extracted core |
| vdda_ready_min | at least 2.797 | 2.9 | V | tt | met | extracted core |
| wakeup | at most 50 | 34.907 | us | ss_cold | met | extracted core |
| wakeup_codes | at least 0 | 30.704 | us | ss_cold | met | extracted core |
<!-- results end -->

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice 45 (with XSPICE d_cosim and its Icarus bridge), Icarus Verilog 13, Verilator 5
(`make lint`), Yosys,
OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` (for the sequencer's flow), KLayout with its
Python module in `$PYTHON_EXE` (for layout/core.py), Magic and Netgen, and the IHP SG13G2 kit
under `PDK_ROOT`. Python 3.11 with numpy, scipy, pytest and matplotlib runs the measurement and
the command benches; `make deps` installs those packages from PyPI.

`signoff run signoff/core.toml` checks the drawn core cells (DRC, LVS, extraction and a row on each
cell), and `signoff run signoff/majvtx.toml` judges every row of the specification at every corner,
with the drawn cells extracted, the model against the transistors, the sequencer's bench and reset
test, and the flow. The last line of each run is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Use

The two commands below cover normal work. The times are for a machine of 8 cores.

| Command | What it does | Time |
|---|---|---|
| `make sim` | runs every bench of signoff/majvtx.toml at the typical corner in one `signoff sim` call, with no mismatch samples, and fails at the end if any bench failed | 11 min |
| `make test` | what CI runs: lint, the sequencer's testbench, the Python tests, the layout, both `signoff run`s and the pending list | 42 min |

make sim writes its logs, decks, waveforms and figures to build/signoff/majvtx.sim/spec/BENCH/tt,
with values.csv and table.md beside them. It took 10 min 55 s on 8 idle cores on commit 256a2be,
bench vddrange at tt (about 9 min) being the longest (5 min 48 s on commit 0398601, before it).

The other targets are listed below. `JOBS=N` limits the cores that `signoff sim` uses.

| Command | What it does | Time |
|---|---|---|
| `make layout` | draws the core's GDS under build/layout/ | 1 s |
| `make lint` | lints the model and the sequencer with Verilator, as integrators do | 1 s |
| `make flow` | runs the sequencer through the kit's stock OpenROAD flow under build/flow/ | 1 min |
| `make results` | runs the sign-off and writes doc/results.md, doc/results.rst, this README's table, the model's dose linearity and its corner files from it | about 40 min |
| `make linearity` | the model's full dose linearity from the last sign-off run, into doc/linearity.md and doc/linearity.rst | 10 s |
| `make model-params` | copies bench model's five corner files from the last sign-off run into model/params/ | 1 s |
| `make crossings` | each block's shortest bench, the supply monitor's deck included, at the five crossings of the specification's ranges | 20 min with JOBS=4, beside make figures (commit 26d4042) |
| `make figures` | the benches with no row (noise, vddup, supply, vddphase) at the five corners, for the datasheet | 12 min with JOBS=4, beside make crossings (commit 26d4042) |
| `make blocks` | the plain decks of the level shifter, the sensor switches, the VDD detector and the supply monitor at tt | 1 min |
| `make plots` | the datasheet's curves at tt, from benches wakeup, model and supply | about 5 min |

make test took 41 min 48 s in .ci/run on a clean clone of commit 256a2be, with an empty HOME, on
8 otherwise idle cores. signoff/core.toml took under a minute, the spec check of
signoff/majvtx.toml 32.3 min and its planted faults 9.2 min, 282 core-minutes in all. Every
transient runs on the KLU solver with a point budget. The ten longest jobs of that run were these.

| Job | Corner | Time |
|---|---|---|
| bench vddrange | sf_cold | 9.8 min |
| bench vddrange | ff_hot | 9.2 min |
| bench vddrange | tt | 9.0 min |
| bench vddrange | ss_cold | 8.8 min |
| bench vddrange | fs_hot | 7.8 min |
| bench pm | fs_hot | 7.6 min |
| bench pm | ff_hot | 6.1 min |
| bench model | ss_cold | 5.7 min |
| bench model | sf_cold | 5.6 min |
| bench model | tt | 5.1 min |

The run is over the 30 minutes aimed at, and the spec check holds it there: its benches take about
230 core-minutes, which fill 8 cores for about 29 minutes. Bench vddrange, the supply cases of the
supply monitor, adds 45 core-minutes, because its ramps from 2.4 V at 1 mV/us and the wake-ups
around them are 1.5 ms of whole-macro transient a corner. Bench pm took 19 core-minutes against 10
on commit 0398601, because its operating points, pinned from a settled transient, now need a second
or third solver at most corners. The other benches that took the most core time were startup (40
core-min), model (26), error with its 50 mismatch samples (21) and vddloss (14). The faults' tail
in that run was seq_ok_ignored on bench vddalate (17 core-min); the fault now aims at row
sequencer, whose bench runs in seconds. On commit 0398601, before the supply monitor, the same run
took 28 min 4 s. A job's time is the span from its deck's header to its last log.

A second .ci/run on a clean clone of commit 1905f56, with seq_ok_ignored aimed at row sequencer
and otherwise only documents and figures changed, was green in 39 min 2 s: spec check 31.5 min,
faults 7.3 min.
A third, on a clean clone of commit 9509c1f, which changed documents and a model comment only, was
green in 49 min 32 s: spec check 39.9 min, faults 9.0 min, 308 core-minutes.

The microcontroller's own simulations use model/mvx_model.sv with rtl/mvx_seq.sv and a corner's
parameter file from model/params, given as +mvx_params=FILE (datasheet, section 7). The datasheet is doc/datasheet.rst, the design review table doc/design_review.rst,
and the design failures met doc/failures.md.
