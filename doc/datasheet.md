# arkgap datasheet

arkgap is a curvature-compensated 1.2 V bandgap reference for the 2.5 to 3.6 V analog rail of a radio transceiver on IHP SG13G2. A core of diode-connected npn13G2 devices in a 1 : 8 density ratio is held balanced by a folded-cascode amplifier with a PMOS output device, and a resistive divider scales the core to 1.2 V into up to 5 pF. A rectified current, max(0, 4 I_PTAT - I_REF), turns on near 60 C, and its square over I_REF, offset so that it starts near 80 C, is sunk from the core top to flatten the hot end. A 7-bit rppd ladder trims the output once at 27 C. The trim code and the test-mode bit come from a 1.2 V serial test-access register, which you place in your logic domain, and are level-shifted inside the macro.

```
  tck, tdi, tupd, trst_n (VDDD)
        |
  tar: 8-bit shift and update register ---- tdo
        | trim[6:0], test_en
  level_shifter x8, code 64 and test_en 0 while VDDD is low
        |  code                 | test
        v                       +------------------------------------------+
  trim_ladder                   v                                          v
        |                 comp_square <- I_PL - comp_sub <- 4 I_PTAT - ptat_gen -> test_mux -> atest
        |                    | I_COMP (into the core top)  ^ I_REF
        v                    v                             |
  npn_array, core_res  -- A, B -->  error_amp --> output PMOS --> vref (5 pF)     iref_gen <- vref
                                      ^
                                   startup (watches vref)
```

## Ports

| Port | Direction | Level | Function |
| --- | --- | --- | --- |
| vdda | supply | 2.5 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | logic supply of the level shifters' inputs |
| vss | ground | | analog and substrate ground |
| vref | output | 1.2 V | reference, up to 5 pF |
| atest | output | analog | V_PTAT in test mode, high impedance otherwise |
| trim6 to trim0 | input | VDDD | trim code from the register, reset value 64 |
| test_en | input | VDDD | test mode from the register |

The register `rtl/tar.sv` (module tar) has these ports:

| Port | Direction | Function |
| --- | --- | --- |
| tck | input | tester clock, up to 50 MHz |
| tdi | input | serial data, sampled on the rising edge of tck |
| tupd | input | low: shift; high: copy the shift register to the outputs on the rising edge of tck |
| trst_n | input | asynchronous reset, active low |
| tdo | output | last stage of the shift register |
| test_en, trim[6:0] | output | to the macro's test_en and trim6 to trim0 |

## Power-up and reset

The reference starts by itself from a supply ramp of 10 us, and settles within 0.1% in under 50 us. The one exception is the slow process at 105 C and 2.5 V with mismatch: there start-up fails its 50 us, for some dies taking up to 53.3 us (CI run of commit a31f107), because the curvature current's chain is slow to start at that corner; every die still starts. While VDDD is low, a detector inside the macro forces the code to 64 and test mode off, so a late or missing logic supply leaves vref at its reset value. The register must then hand over the same values when the detector lets go, which sets a window for its reset:

| Step | Condition |
| --- | --- |
| trst_n asserted | from the start of the VDDD ramp, by your power-on reset |
| trst_n released | below 1.08 V less your power-on reset's spread, for example between 0.85 and 1.0 V |
| tck | stopped while trst_n is released; the flow does not time a clock edge against the release |
| first write | after the release |

A reset that is not asserted from the start of the VDDD ramp lets the register's power-up state reach the trim pins once the detector lets go, and one released above 1.08 V holds the register in reset at the bottom of the VDDD range. The register's reset test (`benches/tar_reset_tb.sv`) runs this sequence with releases at 0.85, 0.925 and 1.0 V on VDDD ramps to 1.08 and 1.32 V.

## Writing the register

Shift 8 bits with tupd low, test_en first and trim[6] to trim[0] after it, one bit on each rising edge of tck. Then give one rising edge of tck with tupd high, which copies the word to the outputs. The outputs change only at that edge, so a write never glitches the code, and a shift without an update leaves them alone. The word that was in the shift register comes out on tdo as the new one goes in, which you can use to read back the last write.

| Bit (first shifted) | Name | Reset | Function |
| --- | --- | --- | --- |
| 7 | test_en | 0 | test mode |
| 6 to 0 | trim[6:0] | 1000000 (64) | trim code |

Drive tdi and tupd from the falling edge of tck, as the register's bench does (2 ns after it). The flow times them from that edge, with 1 to 3 ns of tester delay, and at the pins they need:

| Input timing at tck's rising edge, 50 MHz | Slow corner | Fast corner |
| --- | --- | --- |
| setup of tdi and tupd (ns) | 1.016 | 0.530 |
| hold of tdi and tupd (ns) | 0.039 | 0.042 |

These come from the flow's timing of the routed register (`flow/run.tcl`) in the CI run of commit c60eb22, with the 5% derate and the clock uncertainty of the constraints.

## Trim at 27 C

Trim each die once at 27 C:

1. Power up with VDDA at its nominal value and the register reset (code 64).
2. Search the code by successive approximation from bit 6 down: set a bit, keep it if vref is still at or below 1.2 V.
3. Compare the result and the code above it, and keep the one nearer 1.2 V.
4. Store the code in your trim memory and write it after every power-up.

A step of the code moves vref by 0.91 to 0.93 mV, and the range is about -4.9% to +4.9% around the reset code (see the table below), against a 27 C spread of -2.9% to +3.0% over the mismatch samples. The code is a pure PTAT correction, so errors proportional to absolute temperature are removed over the whole range. The model (`doc/model.md`) predicts the code at each corner.

## Test mode

With test_en = 1 the curvature current is switched off and atest carries V_PTAT, a PTAT current in a resistor, about 0.47 V at 27 C rising by 1.67 mV/K. Read it with at least 10 Mohm and at most 10 pF, the load under which it is simulated. Entering test mode moves vref by under 0.04 mV at 27 C, because I_COMP at 27 C is only a few fA. In normal mode atest is high impedance.

## Electrical characteristics

Min and max are over the three corners of the specification: tt (3.3 V, 27 C), slow_cold (ss, 2.5 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 105 C, bcs passives), and over mismatch samples where noted. Typ is tt without mismatch. Every bench of the whole circuit runs with the drawn core extracted and the other cells as schematics.

<!-- characteristics: written by scripts/datasheet.tcl -->
From the CI run of commit a31f107.

| Characteristic | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output at the reset code (64) | 3 corners | 1.196 | 1.201 | 1.205 | V | transistors, drawn core extracted |
| Error before trim | 27 C, mismatch | -2.716 |  | 3.033 | % | transistors, drawn core extracted, 20 to 30 mismatch samples |
| Error after trim | 27 C, mismatch | -0.03808 |  | 0.03527 | % | transistors, drawn core extracted, 20 to 30 mismatch samples |
| Temperature coefficient after trim | -40 to 105 C, box | 6.505 | 6.505 | 6.778 | ppm/C | transistors, drawn core extracted |
| Largest trim step | 27 C | 0.9336 | 0.934 | 0.9343 | mV | transistors, drawn core extracted |
| Smallest trim step | 27 C | 0.9123 | 0.9126 | 0.9129 | mV | transistors, drawn core extracted |
| Trim range below the reset code | 27 C | 4.866 | 4.891 | 4.905 | % | transistors, drawn core extracted |
| Trim range above the reset code | 27 C | 4.846 | 4.871 | 4.885 | % | transistors, drawn core extracted |
| Line regulation | 2.5 to 3.6 V, ss, -40 C | 0.01918 |  | 0.01918 | mV/V | transistors, drawn core extracted |
| Supply rejection at 10 kHz | 2.5 and 3.6 V | 66.48 | 67.91 | 73.42 | dB | transistors, drawn core extracted |
| Supply current | tt, 3.3 V | 35.7 | 35.7 | 35.7 | uA | transistors, drawn core extracted |
| Start-up to 0.1% | 10 us ramp to 2.5 V | 26.55 | 36.59 | 45.56 | us | transistors, drawn core extracted |
| Start-up to 0.1% | 2.5 V, mismatch | 35.75 |  | 37.36 | us | transistors, drawn core extracted, 20 to 30 mismatch samples |
| Start-up to 0.1% | ss, 105 C, 2.5 and 3.6 V | 42.04 |  | 48.98 | us | transistors, drawn core extracted |
| Start-up to 0.1% | ss, 105 C, 2.5 V, mismatch | 38.35 |  | 53.28 | us | transistors, drawn core extracted, 20 to 30 mismatch samples |
| Highest output during start-up | 2.5 and 3.6 V | 1.212 | 1.212 | 1.224 | V | transistors, drawn core extracted |
| Lowest supply holding the output to 0.1% | 1 V/ms fall | 2 | 2 | 2.223 | V | transistors, drawn core extracted |
| Output shift entering test mode | 27 C, untrimmed | 0.00411 | 0.007277 | 0.06446 | mV | transistors, drawn core extracted |
| Output lift by I_COMP | 105 C | 1.683 | 2.068 | 2.29 | mV | transistors, drawn core extracted |
| Turn-on of the rectified current |  | 59.43 | 61.04 | 63.86 | C | transistors, drawn core extracted |
| Core loop phase margin | 5 pF | 57.06 | 62.31 | 63.3 | deg | transistors, drawn core extracted |
| Core loop gain margin | 5 pF | 19.77 | 19.8 | 20.27 | dB | transistors, drawn core extracted |
| Model against the circuit | -40 to 105 C | 0.02254 | 0.02254 | 0.03103 | mV | model against transistors |
| Shipped model parameters against the circuit | tt, -40 to 105 C, 5 codes | 0.1894 | 0.1894 | 0.1894 | mV | model against transistors |
| Register bench failures |  | 0 | 0 | 0 | count | register RTL and model in Icarus |
| Register outputs unknown after reset |  | 0 | 0 | 0 | count | register RTL and model in Icarus |
| Register slack, slow | 50 MHz, 5% derate | 0.399 | 0.399 | 0.399 | ns | routed register, OpenSTA |
| Register slack, fast | 50 MHz, 5% derate | 0.137 | 0.137 | 0.137 | ns | routed register, OpenSTA |
<!-- end of characteristics -->

The output noise is an estimate from .noise about the operating point, because ngspice's devices are silent in transient. At tt it is 542 nV/√Hz at 10 kHz, 19.7 µV rms from 0.1 to 10 Hz and 175 µV rms from 10 Hz to 100 kHz, and over the three corners 17.3 to 22.4 µV rms from 0.1 to 10 Hz (the plot run of commit 0856748).

## Curves

Each curve comes from `make plots` (`scripts/plots.tcl`), whose runs are named in each picture's title.

| | |
| --- | --- |
| ![vref after trim against temperature](img/trim_temperature.png) | ![TC after trim over 30 mismatch samples](img/trim_tc_histogram.png) |
| ![vref against trim code](img/trim_codes.png) | ![start-up](img/startup.png) |
| ![supply rejection](img/psrr.png) | ![core loop gain and phase](img/loop_core.png) |
| ![output noise](img/noise.png) | |

## Layout

The core is drawn in Magic (npn_array, core_res and error_amp); the rest of the macro stays schematic. The register is routed by the kit's stock OpenROAD flow (`flow/run.tcl`).

| npn_array | core_res | error_amp | tar |
| --- | --- | --- | --- |
| ![npn_array](img/npn_array.png) | ![core_res](img/core_res.png) | ![error_amp](img/error_amp.png) | ![tar](img/tar.png) |
