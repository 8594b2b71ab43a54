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
```

@RESULTS@

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice 45 (with XSPICE d_cosim and its Icarus bridge), Icarus Verilog 13, Yosys and the IHP
SG13G2 kit under `PDK_ROOT`. Python 3.11 with numpy, scipy, pytest and matplotlib runs the
measurement and the command benches; `make deps` installs those packages from PyPI.

`signoff run signoff/core.toml` checks the drawn core cells (DRC, LVS, extraction and a row on each
cell), and `signoff run signoff/majvtx.toml` judges every row of the specification at every corner,
with the drawn cells extracted. The last line of each run is its verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI
prints.

## Use

The two commands below cover normal work.

| Command | What it does |
|---|---|
| `make sim` | runs every bench at the typical corner through `signoff sim` |
| `make test` | what CI runs: the sequencer's testbench, the UICM fit's tests, the layout, both `signoff run`s and the pending list |

`make layout` draws the core's GDS under build/layout/, `make crossings` runs each block's
shortest bench at the crossings of the specification's ranges, and `make results` runs the sign-off
and writes doc/results.md and doc/results.rst from it and from the crossings.

The datasheet is doc/datasheet.rst, the design review table doc/design_review.rst, and the design
failures met so far doc/failures.md.
