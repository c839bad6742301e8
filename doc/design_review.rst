Design review
=============

The plan of arkgap was reviewed twice before and during the first build. The first review worked concrete cases through the plan by hand and found ten faults, all fixed in the plan before any circuit was drawn. The second review found three more cases in the plan and the specification. The table gives each failing case, its severity, the fix, and the bench or run that covers it with its result now. Results come from the CI run that the README's results table names, or from the run named in the row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result now
   * - 1
     - The zero-TC voltage of npn13G2 was taken as 1.09 V; with the card's NF and TNF it is near 1.04 V, so the planned core gave 1.164 V at the reset code and about 116 ppm/C once trimmed.
     - high
     - Divider scaling about 1.15, values recomputed from the measured VBE of the 4-unit group.
     - ``make npn``: VBE of the 4-unit group at 5 uA is 0.6741 V at 25 C with -1.391 mV/K, and the 1 : 8 pair gives 54.69 mV (tt). Rt/Rb is 8/52 units. Bench output: 1.20111 V at the reset code (tt).
   * - 2
     - Resistors from A and B to ground made the ladder only 70 to 80% PTAT, leaving up to 9 ppm/C per trimmed mV.
     - high
     - No such resistors. The divider Rt/Rb sits above the core top and the ladder changes only rho, so a trim is a pure PTAT correction.
     - Bench trim at the three corners: 5.9 to 7.4 ppm/C after trim (signoff sim, schematic). The 30-sample record of TC after trim has not been run yet and is on the pending list.
   * - 3
     - The ladder was sized without the rho factor and would have stepped 2.9 mV a code.
     - high
     - Ladder sized from the code sweep: coarse segments of 4 units in parallel, fine segments of 32 in parallel.
     - Bench trim_sweep at 27 C at the three corners: largest step 0.935 mV, range -4.87 to +4.85% at worst, every step positive (signoff sim, schematic).
   * - 4
     - Switch resistance in the core moved vref 5 mV over the supply range.
     - high
     - Switch NMOS 320/0.45 um, so 2 Rsw changes by 11.5 ohm over supply and temperature (block run of trim_ladder), under the 0.2 mV budget.
     - Bench line at slow_cold at codes 0, 64 and 127 (rows line_regulation, line_code0, line_code127): 0.013, 0.010 and 0.017 mV/V in a scratch run of the bench deck; psrr at every corner.
   * - 5
     - A Miller capacitor to vref left PSRR at 10 kHz to loop gain alone, about 30 dB.
     - high
     - Dominant cmim (15 pF) from pg to vdda, pg's capacitance to ground about 0.2% of it.
     - Bench psrr: first 40.0 dB at slow_cold, through the ladder switches' gate coupling (doc/failures.md); with the balancing capacitor on node A, 63.4 to 65.9 dB at the three corners. Bench loop_core: 63.0 to 66.8 degrees and at least 18.6 dB. Open-loop AC of error_amp in a block run: 104.5 dB at ss, -40 C, 2.5 V (a scratch deck, not a project bench).
   * - 6
     - The squarer at I_IN/I_O of 1 subtracted terms 11 to 17 times its output, leaving about 4 nA at 27 C.
     - medium
     - Translinear squarer at I_REF/5 with a rectifier bias of I_REF/50, cascoded mirrors.
     - Bench comp: I_COMP at 27 C (row comp_cold, at most 5 nA) and the breakpoint; testmode: 0.004 mV shift (tt).
   * - 7
     - A breakpoint budget of 40 to 70 C lost the stretch TC, each 1% of mirror error moving it about 3 K.
     - high
     - Breakpoint 50 to 70 C, cascoded mirrors.
     - Bench comp at the three corners: breakpoint 59.5 to 63.8 C, correction at 105 C 1.6 to 1.9 mV. At the crossings (doc/crossings.md) it turns on at 62.6 C at ss, -40 C, 3.6 V and at 60.7 C at ff, 105 C, 2.5 V. ``make breakpoint_skew`` (scripts/breakpoint_skew.tcl, slow_cold, schematic, commit dc688f7 with the record scripts uncommitted): with comp_sub's I_REF mirror (XMNR3, XMNR4) at 0.94 of I_REF, the rectified current turns on at 44.2 C instead of 63.8 C. The tester's search still picks code 56, and TC after trim is 10.5 ppm/C, against 7.4 ppm/C unskewed and the specification's 15 ppm/C. The trimmed output stays within 1.32 mV of 1.2 V from -40 to 105 C, largest at 105 C (0.87 mV at 80 C unskewed). The correction at 105 C grows to 2.56 mV, past the 2.5 mV of row comp_lift. A share of 0.95 gave 47.5 C, 9.9 ppm/C and 1.21 mV. The run on the extracted core has not been made.
   * - 8
     - I_COMP multiplies ptat_gen's mismatch about 15 times at 105 C.
     - medium
     - 8 : 64 pair in ptat_gen.
     - Block run over 20 mismatch samples: I_PTAT sigma 2.34%, above the 1.8% planned (doc/failures.md). ``make mismatch`` (doc/mismatch.md, commit 40a596d, tt, extracted core, 30 samples): I_COMP at 105 C spreads with a sigma of 24.4 nA about 100.7 nA (29 to 138 nA), yet TC after trim correlates with it only weakly (r = -0.22 over the 30 samples; -0.18 with the error before trim). TC after trim has a mean of 8.34 ppm/C, a sigma of 2.66 ppm/C and a worst of 15.46 ppm/C (sample 15; 29 of 30 within 15 ppm/C). The worst samples (13 and 15) show a tilt, not a bow, over temperature, which a trim at one temperature leaves wherever the error at 27 C is not proportional to absolute temperature, such as a ratio error of the divider; so the 16 : 128 pair, which would narrow I_COMP, was not built. The tail above 15 ppm/C is on the pending list.
   * - 9
     - With VDDA up and VDDD absent or late, the level shifters latched any code and could latch test mode.
     - high
     - VDDD-valid detector in every level shifter, forcing code 64 and test_en 0 below about 0.7 V.
     - Benches startup_vddd_off and startup_vddd_late at the three corners: 1.197 to 1.205 V, settled in 37.3 us or less. Row vddd_late_mismatch: all 20 samples settle in 35.5 to 36.8 us, since the detector holds the default from the start of the VDDA ramp (doc/failures.md).
   * - 10
     - Start-up from zero current at -40 C stalled on the kit's self-heating network.
     - high
     - selft=0 on every npn13G2.
     - Bench startup at slow_cold at 2.5 and 3.6 V: settles in 38 us or less. ``make selft``: vref differs by 0.112 mV between selft=0 and selft=1 at tt, a little above the 0.1 mV the plan expected; the kit's self-heating network is kept out because of the stall, and the difference is within the trim step.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result now
   * - 11
     - The temperature coefficient is bound on the extracted core, but the trim bench runs on schematics only, so wiring resistance in the drawn core would go unseen.
     - high
     - When the core is drawn, the trim bench takes the extracted netlists of npn_array, core_res and error_amp and fails if any is missing.
     - Not built yet: the core has no layout. On the pending list.
   * - 12
     - VDDD rising late with the register's reset released leaves the register's power-up state on the trim pins once the detector lets go.
     - high
     - The register's reset must be held by a power-on reset from before VDDD reaches 0.7 V until it is above 1.08 V.
     - The register is not built yet; the rule and the late-VDDD run through the register are on the pending list. The analog side of a late VDDD is covered by startup_vddd_late.
   * - 13
     - A dead curvature current passes every binding row, because 2 mV at 105 C is worth only about 11.5 ppm/C.
     - medium
     - Row comp_lift: vref at 105 C in normal mode must exceed vref in test mode by 1.5 to 2.5 mV at every corner.
     - Bench comp, row comp_lift.
