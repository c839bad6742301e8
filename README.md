# arkgap

arkgap is a curvature-compensated 1.2 V bandgap reference for the 2.5 to 3.6 V analog rail of a radio transceiver on IHP SG13G2. A core of diode-connected npn13G2 devices in a 1 : 8 density ratio is held balanced by a folded-cascode amplifier with a PMOS output device, and a resistive divider scales the core to 1.2 V. A rectified and squared current, max(0, 4 I_PTAT - I_REF)^2 / I_REF, is sunk from the core top above about 60 C to flatten the hot end. A 7-bit rppd ladder in the core trims the output once at 27 C. The trim code and the test-mode bit arrive on the 1.2 V logic supply and are level-shifted inside the macro, where a detector holds them at their reset values while the logic supply is absent.

```
  trim6..trim0, test_en (VDDD)
        |
  level_shifter x8, default code 64 while VDDD is low
        |  t6..t0          | test
        v                  +-------------------------------------------+
  trim_ladder              v                                           v
        |            comp_square <-- I_PL -- comp_sub <-- 4 I_PTAT -- ptat_gen --> test_mux --> atest
        |               | I_COMP (into vtop)     ^ I_REF                 | bias
        v               v                        |                       v
  npn_array, core_res  -- A, B -->  error_amp --> pg --> output PMOS --> vref (5 pF)
                                      ^                                  |
                                   startup <------------------------------+     iref_gen <-- vref
```

While vref is below its trip point, startup feeds vref, holds pg at a replica of the output device and speeds the amplifier's bias. It lets go of pg only once vref is up, VDDA has headroom above it and the amplifier's bias is up, and its senses end in Schmitt triggers, so it never rests half released.

Leaf cells are xschem schematics under `xschem/`, most of them typed out by a generator script beside them (`gen_CELL.tcl`). The upper levels are hand-written SPICE: `spice/bgr_core.spice` (core, ladder and amplifier) and `spice/arkgap.spice` (the macro).

## Ports

| Port | Direction | Level | Function |
| --- | --- | --- | --- |
| vdda | supply | 2.5 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | logic supply of the level-shifter inputs |
| vss | ground | | analog and substrate ground |
| vref | output | 1.2 V | reference, up to 5 pF |
| atest | output | analog | V_PTAT in test mode (read with at least 10 Mohm), high impedance otherwise |
| trim6 to trim0 | input | VDDD | trim code, reset value 64 |
| test_en | input | VDDD | test mode: curvature current off, V_PTAT on atest |

## Drawn core

The core is drawn in Magic by one short Tcl script a cell (`layout/*.tcl`); `make layout` writes the GDS under `build/gds/`. Each drawn cell has a configuration of kind analog (`signoff/npn_array.toml`, `signoff/core_res.toml`, `signoff/error_amp.toml`) with DRC, LVS, extraction and one row on the cell alone.

| Cell | Layout | Floorplan and matching | Own row |
| --- | --- | --- | --- |
| npn_array | ![npn_array](doc/img/npn_array.png) | 8 x 8 grid of the kit's npn13G2: 4 : 32 common centroid, ring of 28 shorted dummies | ideality of the 1 : 8 pair at 5 uA a branch |
| core_res | ![core_res](doc/img/core_res.png) | interleaved rppd units of R1, R2a, R2b, Rt and Rb with end dummies | R2b/R2a, R2b/R1 and Rt/Rb against their unit counts, with wiring |
| error_amp | ![error_amp](doc/img/error_amp.png) | common-centroid input quad with dummies, interdigitated folding and load pairs | open-loop DC gain at the three corners |

Every bench of the whole circuit runs on the extracted netlists of these three cells and on the schematics of the others. npn_array enters through the project's own extraction (`scripts/selft0.tcl`): Magic's extraction keeps only the size of each npn13G2, so it carries selft=0 back in as the schematic has it, and it leaves out the 28 shorted dummies, which LVS drops as well. error_amp enters through signoff's own extraction, with each bias chain as its 16 drawn rppd segments. `make budgets` checks the plan's wiring budgets on the extracted netlists, with npn_array's own metal from its ports to the diodes solved as a resistor grid on its GDS (`scripts/npn_paths.py`, since its extraction carries capacitance only), and `make rules` measures the kit's LU.b and wide-metal spacing rules on each drawn cell.

## Model, register and flow

`model/arkgap.sv` is a real-number SystemVerilog model of the macro for your chip-level simulations (doc/model.md). It reads like the core equation, and every term is fitted from a run of the block that sets it. The model bench (`benches/model.tcl`) makes those block runs at each corner, writes the parameters, runs the model in Icarus and the whole circuit in ngspice over -40 to 105 C at the code that the model trims to, and prints the largest difference (row model_error). `make model_parameters` types out the committed typical set, `model/arkgap_params.svh`, and the bench `model_shipped` (row model_shipped) compares that file with the circuit at tt over temperature at codes 0, 25, 103, 127 and its trimmed code, so a set that the circuit has left behind fails CI.

The test-access register `rtl/tar.sv` shifts the test bit and the trim code in serially and copies them to the macro's pins on an update. Its self-checking bench and its reset test run in Icarus around the register and the model (`benches/tar_sim.tcl`), and `flow/run.tcl` takes it through the kit's stock OpenROAD flow at the slow and fast standard-cell corners with a 5% derate. doc/datasheet.md is the user guide of the whole IP: ports, power-up and reset, the register, the trim procedure, test mode, characteristics and curves.

Planted faults, each a patch in `tests/faults/` that signoff applies to a copy: the level shifters' default of trim6 wired to the wrong output (row vddd_off_output), core_res drawn with Metal2 tracks too wide for the kit's wide-metal spacing (caught by the project's own kit-rule script), the mirror that subtracts I_REF in comp_sub drawn 7 um wide in place of 8 um (row comp_lift, and the model's I_COMP turn-on moves from about 78 to 41 C), and the register's reset word all zeros (row tar_failures).

## Results

Every figure below comes from `signoff run signoff/arkgap.toml` at the corners of the specification: tt (3.3 V, 27 C), slow_cold (ss, 2.5 V, -40 C) and fast_hot (ff, 3.6 V, 105 C), with the drawn core extracted (npn_array, core_res, error_amp) and the other cells as schematics; signoff's status words "on the schematic" refer to those other cells. Rows that are not met, and parts not built yet, are listed in `signoff/pending`.

<!-- results: written by scripts/results.tcl -->
From the CI run (.ci/run on a fresh clone) of commit a31f107 on 2026-12-26. Its specification stage for arkgap ended OPEN, 49 of 52 items, the three open ones on the pending list (startup_mismatch_slow_hot and the two supply-dip rows), and its planted-fault stage passed 4 of 4. The run printed SIGNOFF OPEN for arkgap, and SIGNOFF PASS for core_res, error_amp and npn_array.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Temperature coefficient after trim, box method, -40 to 105 C, extracted core | at most 15 | 6.7783 | ppm/C | fast_hot | 6.5049 | 6.7783 | met on the schematic |
| Temperature coefficient after trim at typical (stretch) | at most 5 | 6.5049 | ppm/C | tt | 6.5049 | 6.5049 | missed on the schematic (stretch) |
| Output error after trim at 27 C, every mismatch sample | at least -0.2, at most 0.2 | -0.038084 | % | tt sample 25 | -0.038084 | 0.035274 | met on the schematic |
| Output error before trim at 27 C, reported only | no limit | 0.1055 | % | tt sample 1 | -2.7157 | 3.033 | measured on the schematic (stretch) |
| Largest output step between adjacent trim codes | at most 1.2 | 0.93429 | mV | slow_cold temp=27 | 0.93361 | 0.93429 | met on the schematic |
| Trim range below the output at the reset code | at least 1.5 | 4.8658 | % | slow_cold temp=27 | 4.8658 | 4.9052 | met on the schematic |
| Trim range above the output at the reset code | at least 1.5 | 4.8462 | % | slow_cold temp=27 | 4.8462 | 4.8854 | met on the schematic |
| Output voltage at the reset code, typical | at least 1.197, at most 1.203 | 1.2009 | V | tt | 1.2009 | 1.2009 | met on the schematic |
| Output voltage at the reset code, every corner | at least 1.17, at most 1.23 | 1.205 | V | slow_cold | 1.1963 | 1.205 | met on the schematic |
| Start-up to within 0.1% of final value, every mismatch sample at 2.5 V | at most 50 | 37.356 | us | tt vdd=2.5 sample 5 | 35.745 | 37.356 | met on the schematic |
| Start-up to within 0.1% of final value, every corner | at most 50 | 45.565 | us | fast_hot vdd=2.5 | 26.551 | 45.565 | met on the schematic |
| PTAT generator current within 1% of final value | at most 50 | 40.409 | us | slow_cold vdd=2.5 | 22.834 | 40.409 | met on the schematic |
| Largest collector-emitter voltage of any npn, ramp and steady state | at most 1.5 | 0.76255 | V | slow_cold vdd=3.6 | 0.56447 | 0.76255 | met on the schematic |
| Line regulation, 2.5 to 3.6 V | at most 2 | 0.019185 | mV/V | slow_cold | 0.019185 | 0.019185 | met on the schematic |
| Supply rejection at 10 kHz | at least 40 | 66.476 | dB | slow_cold | 66.476 | 70.786 | met on the schematic |
| Supply current, normal mode | at most 90 | 35.696 | uA | tt | 35.696 | 35.696 | met on the schematic |
| Output shift on entering test mode, untrimmed, 27 C | at most 0.5 | 0.064455 | mV | slow_cold temp=27 | 0.0041099 | 0.064455 | met on the schematic |
| Temperature at which the rectified current turns on | at least 27 | 59.428 | C | fast_hot | 59.428 | 63.86 | met on the schematic |
| Phase margin of the core loop, 5 pF load | at least 45 | 57.064 | deg | fast_hot | 57.064 | 63.302 | met on the schematic |
| Gain margin of the core loop, 5 pF load | at least 10 | 19.77 | dB | slow_cold | 19.77 | 20.273 | met on the schematic |
| Phase margin of the reference-current loop | at least 45 | 53.003 | deg | tt | 53.003 | 53.592 | met on the schematic |
| Gain margin of the reference-current loop | at least 10 | 14.243 | dB | fast_hot | 14.243 | 14.593 | met on the schematic |
| Model against transistors, output over -40 to 105 C | at most 0.5 | 0.031028 | mV | slow_cold | 0.022538 | 0.031028 | met on the schematic |
| Self-checking bench failures | at most 0 | 0 | count | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup or hold slack, slow corner | at least 0 | 0.399 | ns | tt | 0.399 | 0.399 | met |
| Worst setup or hold slack, fast corner | at least 0 | 0.137 | ns | tt | 0.137 | 0.137 | met |
| Routing violations after detailed route | at most 0 | 0 | count | tt | 0 | 0 | met |
| Smallest step between adjacent trim codes; a negative one is a non-monotonic code | at least 0 | 0.9123 | mV | fast_hot temp=27 | 0.9123 | 0.91287 | met on the schematic |
| Line regulation at trim code 0 | at most 2 | 0.014743 | mV/V | slow_cold | 0.014743 | 0.014743 | met on the schematic |
| Line regulation at trim code 127 | at most 2 | 0.01549 | mV/V | slow_cold | 0.01549 | 0.01549 | met on the schematic |
| Output raised by the curvature current at 105 C, normal against test mode | at least 1.5, at most 2.5 | 1.6832 | mV | slow_cold | 1.6832 | 2.2903 | met on the schematic |
| Curvature current at 27 C | at most 5 | 3.9381e-06 | nA | fast_hot | 2.928e-07 | 3.9381e-06 | met on the schematic |
| Curvature current at 105 C in test mode | at most 1 | 0.0026613 | nA | fast_hot | 0.0008827 | 0.0026613 | met on the schematic |
| DC gain of the reference-current OTA's own loop, with the return through vref and the curvature chain taken out | at least 60 | 70.054 | dB | fast_hot | 70.054 | 71.544 | met on the schematic |
| Output with the logic supply held at 0 V, which forces the reset code | at least 1.17, at most 1.23 | 1.205 | V | slow_cold vdd=2.5 | 1.1962 | 1.205 | met on the schematic |
| Start-up with the logic supply held at 0 V | at most 50 | 45.559 | us | fast_hot vdd=2.5 | 36.594 | 45.559 | met on the schematic |
| Start-up with the logic supply 20 us late | at most 50 | 45.559 | us | fast_hot vdd=2.5 | 36.594 | 45.559 | met on the schematic |
| Start-up with the logic supply 20 us late, every mismatch sample | at most 50 | 37.351 | us | tt vdd=2.5 sample 5 | 35.746 | 37.351 | met on the schematic |
| Highest output during start-up, at most 5% above 1.2 V | at most 1.26 | 1.2235 | V | tt vdd=3.6 | 1.2122 | 1.2235 | met on the schematic |
| Lowest voltage of any node inside the start-up circuit during the power-up ramp | at least -0.5 | -0.055409 | V | slow_cold vdd=3.6 | -0.055409 | -0.009453 | met on the schematic |
| Settling to within 0.1% of the final output after release from the 0.69 V state | at most 50 | 11.597 | us | slow_cold vdd=3.6 | 8.087 | 11.597 | met on the schematic |
| Output 60 us after release from the 0.69 V state | at least 1.17, at most 1.23 | 1.2051 | V | slow_cold vdd=3.6 | 1.1962 | 1.2051 | met on the schematic |
| Start-up to within 0.1% of final value, every mismatch sample at fast_hot, 2.5 V | at most 50 | 46.915 | us | fast_hot vdd=2.5 sample 10 | 35.351 | 46.915 | met on the schematic |
| Start-up to within 0.1% of final value at the slow process, 105 C | at most 50 | 48.98 | us | slow_cold temp=105 vdd=2.5 | 42.04 | 48.98 | met on the schematic |
| Output 100 us after the start of the ramp at the slow process, 105 C; a start-up that never releases fails here | at least 1.17, at most 1.23 | 1.2092 | V | slow_cold temp=105 vdd=3.6 | 1.2091 | 1.2092 | met on the schematic |
| Start-up to within 0.1% of final value, every mismatch sample at the slow process, 105 C, 2.5 V | at most 50 | 53.28 | us | slow_cold temp=105 vdd=2.5 sample 3 | 38.346 | 53.28 | missed on the schematic |
| Output 100 us after the start of the ramp, every mismatch sample at the slow process, 105 C, 2.5 V, untrimmed; a sample that never releases rests near 0.7 V | at least 1.1, at most 1.3 | 1.238 | V | slow_cold temp=105 vdd=2.5 sample 7 | 1.168 | 1.238 | met on the schematic |
| Supply rejection at 10 kHz at both supply ends of every corner | at least 40 | 66.476 | dB | slow_cold vdd=2.5 | 66.476 | 73.422 | met on the schematic |
| Highest output after the return from a supply dip | at most 1.26 | 1.3904 | V | slow_cold vdd=3.6 | 1.2298 | 1.3904 | missed on the schematic |
| Return to within 0.1% of the output before the dips, after each return | at most 50 | 58.715 | us | slow_cold vdd=2.5 | 23.157 | 58.715 | missed on the schematic |
| Lowest VDDA on a 1 V/ms fall at which the output is still within 0.1% of its value at 2.5 V | at most 2.4 | 2.2233 | V | fast_hot | 1.9996 | 2.2233 | met on the schematic |
| Turn-on temperature of the curvature current in the model, fitted from the chain's block run | at least 50, at most 95 | 81.2 | C | slow_cold | 79.1 | 81.2 | met on the schematic |
| Shipped model parameters against the transistors, -40 to 105 C, at codes 0, 25, 103, 127 and the trimmed one | at most 0.5 | 0.18941 | mV | tt | 0.18941 | 0.18941 | met on the schematic |
<!-- end of results -->

## Use

You need ngspice, xschem, Magic, KLayout with its Python module, netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, default /opt/orfs/flow), Tcl, make and the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the specification and every drawn cell. It is a required tool: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

| Command | What it does |
| --- | --- |
| `make` | netlists every leaf cell, draws the core and runs the main job: vref at the reset code at typical, over -40 to 105 C |
| `make check` | the project's tests, the kit-rule measure, the wiring budgets, then `signoff run` on each configuration in `signoff/` |
| `make layout`, `make extracted` | the drawn core's GDS, and npn_array's own extraction with selft=0 |
| `make budgets`, `make rules` | wiring budgets on the extracted netlists; LU.b and wide-metal spacing on each drawn cell |
| `make margins` | VDS - VDSAT of every MOS device at the corners and crossings, written to `doc/margins.md` |
| `make dips` | supply dips from 0 to 2.4 V in 0.2 V steps and a slow dip to 2.25 V at every corner, written to `doc/dips.md` (outside CI) |
| `make pictures` | the layout pictures in `doc/img/` |
| `make guess` | types out the operating-point guess of the benches (`benches/guess_full.spice`, `benches/guess_split.spice`) |
| `make schematics` | types out the generated schematics again |
| `make mismatch` | the 30-sample record of TC after trim, written to `doc/mismatch.md` (outside CI) |
| `make mismatch_split` | the same record with mismatch in one group of cells at a time, written to its section of `doc/mismatch.md` (about 2 hours on 3 cores, outside CI; `MISMATCH_SPLIT_OPTIONS="-samples 3 -j 3 -keep"`) |
| `make crossings`, `make breakpoint_skew` | the corner crossings (`doc/crossings.md`) and the early-breakpoint trim of the design review (outside CI) |
| `make npn`, `make selft` | block runs recorded in the design review |
| `make model_parameters` | types out the model's typical parameters, `model/arkgap_params.svh`, from the model bench at tt |
| `make flow` | the register through the stock OpenROAD flow in `build/tar_flow`, and its picture `doc/img/tar.png` |
| `make plots` | the datasheet's curves in `doc/img/` from runs of the whole circuit (needs gnuplot with its pngcairo terminal, Debian's gnuplot-nox; outside CI) |

`.ci/run` installs what CI needs (Debian's tcl, tcllib and make, and the klayout module where the Python lacks it), builds the netlists and the drawn core, runs the main job on one core beside `make check`, and prints `signoff/pending`. It passes with an empty HOME.

### Operating points and benchmark

Whole-circuit operating points start Newton from a guess that `scripts/guess.tcl` writes for every net: two lines in temperature for each corner, one each side of 27 C, picked by the logic supply that marks the corner, and a line in the trim code, with every logic node following the code's bits. The guess sets ngspice's copynodesets, so each npn's inner nodes start at the guess of its terminals as well. The operating points that still need gmin stepping are listed in `signoff/pending` (newton_ops). Temperature sweeps are DC sweeps down from their hottest point in 1 C steps, so each point starts from the one before and the curvature chain turns off between points rather than on; the first point starts from the guess at its temperature. The main job and the trim bench print each point with its CPU-seconds, and each sweep reports any operating point that needed gmin stepping. doc/failures.md gives the causes that were found and what is still open.

Benchmark, from the specification stage of the CI run of commit a31f107 (.ci/run on a fresh clone, 2026-12-26, with the sign-off running beside the main job on the same 8 cores). Every temperature sweep runs at reltol 1e-5 (doc/failures.md, Newton's tolerance and the trimmed output), and so do the start-up, power-up, dip and supply-sense transients (doc/failures.md, Start-up and dip benches losing the kit's npn13G2 at cold). CPU-s are ngspice's own counts in each run's log.

| Run | Points reported (DC points) | CPU-s | CPU-s a reported point |
| --- | --- | --- | --- |
| trim bench sweep, tt | 30 (146) | 42 | 1.41 |
| trim bench sweep, slow_cold | 30 (146) | 40 | 1.34 |
| trim bench sweep, fast_hot | 30 (146) | 37 | 1.24 |

The specification stage of arkgap took 42.9 minutes of that run (2576 s), against 37.5 minutes in the CI run of commit d9e76ec, whose sweeps went out from 27 C; the planted-fault stage took 532 s, and the whole CI run 55.5 minutes, over the 30 minutes aimed at. `make` takes about a minute.

## Documents

- `doc/datasheet.md`: the user guide and characteristics of the IP.
- `doc/model.md`: the real-number model, its equations and the terms it leaves out.
- `doc/design_review.rst`: the findings of the design reviews, with the run that covers each.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/crossings.md`: each block's shortest bench at the corner crossings.
- `doc/mismatch.md`: TC after trim over 30 mismatch samples, and its spread split by block.
- `doc/margins.md`: saturation margin of every MOS device at the corners and crossings.
- `doc/dips.md`: supply dips of every depth at every corner.
