Design review
=============

The plan of arkgap was reviewed three times before and during the build. The first review worked concrete cases through the plan by hand and found ten faults, all fixed in the plan before any circuit was drawn. The second review found three more cases in the plan and the specification, and the third, when the plan gained the drawn core, the model and the register, five more. The fourth table gives the cases that a review of the built design found, and the one before it the cases worked through while the core was drawn and the corners and mismatch were closed. The table gives each failing case, its severity, the fix, and the bench or run that covers it with its result now. Results come from the CI run that the README's results table names, or from the run named in the row.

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
     - VDDD-valid detector in every level shifter, forcing code 64 and test_en 0 while VDDD is low.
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
     - The core is drawn (README, Drawn core) and every whole-circuit bench, the trim bench among them, runs on the extracted netlists of npn_array, core_res and error_amp; signoff fails a bench whose layout or extraction is missing. Row tc_trimmed in the CI run: 6.55 to 7.60 ppm/C over the three corners (worst at fast_hot), with the temperature sweeps at reltol 1e-5 (6.28 to 7.32 ppm/C at the default 1e-3 before).
   * - 12
     - VDDD rising late with the register's reset released leaves the register's power-up state on the trim pins once the detector lets go.
     - high
     - The register's reset must be held by a power-on reset from the start of the VDDD ramp until it is above 1.08 V.
     - The register's reset test (benches/tar_reset_tb.sv, bench tar_sim) ramps VDDD to 1.08 and 1.32 V with trst_n held from 0 V and released at 0.85, 0.925 and 1.0 V, with the detector's default modelled in the bench, and checks the outputs at every step: 0 unknown outputs and 0 failures (row tar_unknown_outputs and tar_failures, CI run). The analog side of a late VDDD, with the trim pins at the reset code as the register drives them, is startup_vddd_late (rows vddd_late_settle and vddd_late_mismatch). The register and the level shifters were not simulated together in one mixed run.
   * - 13
     - A dead curvature current passes every binding row, because 2 mV at 105 C is worth only about 11.5 ppm/C.
     - medium
     - Row comp_lift: vref at 105 C in normal mode must exceed vref in test mode by 1.5 to 2.5 mV at every corner.
     - Bench comp, row comp_lift.

Third review: drawn core, model and register
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result now
   * - 14
     - The plan's ladder text (coarse segment one unit, fine segment eight in parallel) gives 4.0 mV a fine step and 32 mV a coarse one against the 1.2 mV row.
     - high
     - The plan states the built sizes, four and thirty-two units in parallel.
     - Bench trim_sweep at every corner on the extracted core (CI run): largest step 0.928 mV, every step positive (row trim_monotonic).
   * - 15
     - The model's dVBE = NF VT ln(8 rho) misses the simulated pair by -0.22 to +1.32 mV over temperature, -1.9 to +11 mV at VREF.
     - high
     - VBE1 and dVBE fitted from npn_array runs at the core's branch currents, with the amplifier's error, switch resistance and I_COMP from block runs.
     - The model bench (benches/model.tcl, doc/model.md) fits VBE1 and dVBE from npn_array at the core's branch currents with a log-current term, the resistors, ladder, switch resistance and junction leakage from core_res and trim_ladder, the amplifier's error from error_amp and I_COMP with its turn-on against vref from the curvature chain, compares at 27 C first and then over -40 to 105 C at the code it trims to. Row model_error in the CI run of commit bb16a11: 0.027 to 0.042 mV over the three corners, worst at fast_hot, against 0.5 mV. The terms left out and their size are in doc/model.md.
   * - 16
     - signoff's extracted npn13G2 carry only their size, so the kit's default selft = 1 returns in the extracted core.
     - high
     - Run the cold operating point and start-up on the extracted core first; if they stall, a 'tool:' row and the project's own extraction with selft = 0.
     - On signoff's own extraction (selft = 1, dummies kept), startup at slow_cold, 2.5 V settled in 38.5 us in 77 s of run time and psrr at slow_cold ran in 31 s (a scratch configuration without the extracted key, commit 1d45b7b with documents uncommitted): no stall. The whole circuit still signs off on the project's extraction with selft = 0 and the shorted dummies left out (scripts/selft0.tcl), as the schematic has them; the row selft_extraction on the pending list says why, with a 'tool:' reason.
   * - 17
     - A whole-circuit operating point cost about a minute of gmin and source stepping at some temperatures; the sweeps still to come would take far more than CI's 30 minutes.
     - high
     - Operating points by Newton from the guess or the previous point, 3 CPU-seconds a point at most; the 30-sample record as a make target.
     - Causes found and fixed (doc/failures.md, Operating points that needed gmin stepping, and Drawn resistor chains at ff, 105 C): the dummy npn13G2, the squarer's dlim node, a guess for one corner and one code, and the drawn resistor chains. The main job: 31 points in 60 CPU-s in the CI run of commit bb16a11 (0.82 CPU-s a point going down, 2.80 going up, 3.46 for the first, at 27 C), where it took 13 minutes in the CI run of commit 7d64f8d; the trim bench sweep took 65, 84 and 63 CPU-s for its 30 points at tt, slow_cold and fast_hot (at most 3.18, 4.42 and 3.10 CPU-s a point, one point at slow_cold by gmin stepping). Single operating points at ff from 75 C up needed gmin stepping until the guess set copynodesets, which starts each npn's inner nodes at the guess of its terminals; the ones still stepped are listed in row newton_ops on the pending list. The output, supply and testmode benches now start from rest: their operating point at zero supply had needed gmin stepping, and the output run at slow_cold from it did not finish in 30 minutes in the CI runs of commits 4fe48a2 and 1c1ed37. CI: 27.6 minutes on a fresh clone of commit bb16a11 and 27.2 minutes for commit d25abf2, with the model, register and flow (24.7 minutes and 154 CPU-minutes for commit 2286d83 without them), against 54 minutes and 252 CPU-minutes before.
   * - 18
     - Holding trst_n low until VDDD is above 1.08 V cannot be met by a power-on reset with spread.
     - medium
     - A release window below 1.08 V less the reset's spread, with the reset asserted from the start of the VDDD ramp; the register holds the detector's default word until the detector lets go.
     - The window is in the datasheet's power-up table and is run by the register's reset test (see finding 12).

Cases of the drawn core and the corner closure
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Case
     - Run
     - Result
   * - Start-up overshoot at slow_cold, 3.6 V (1.359 V in the CI run of commit 165e59a)
     - startup at every corner at 2.5 and 3.6 V, extracted core (CI run)
     - Peak 1.213 to 1.237 V (worst at slow_cold, 3.6 V), row startup_overshoot met. In the CI run of commit 4fe48a2 it was 1.387 V at slow_cold, 2.5 V: ptat_gen sends the amplifier's bias only after the ramp, so at release the load mirror was still off and pg ran down unopposed. The start-up circuit now feeds 0.26 to 0.47 uA into the amplifier's bias while active (MPBS, 0.5/100 um); 1/20 and 0.5/40 um locked start-up in a relaxation at fast_hot, 3.6 V (doc/failures.md, Start-up overshoot back after the amplifier's fix).
   * - The same overshoot after supply events: dips to 1.6 V and 0.6 V (the start-up engages) and to 2.4 V (it does not)
     - Bench supply_dip, rows dip_overshoot and dip_settle, every corner at 2.5 and 3.6 V (CI run)
     - Peak 1.231 V, back within 0.1% in 44.6 us at worst. The 1.6 V dip first gave 1.42 V at ff, 105 C, 2.5 V; the start-up now also holds while VDDA is less than a PMOS threshold above vref.
   * - Late VDDD with mismatch: 8 of 20 samples stopped with 'timestep too small'
     - Row vddd_late_mismatch, 20 samples at tt, 2.5 V (CI run)
     - All 20 samples settle, in 35.4 to 37.2 us. The cause and the fix are in doc/failures.md (Late logic supply with mismatch).
   * - ptat_gen's spread goes into I_COMP about 15 times
     - ``make mismatch`` (doc/mismatch.md, commit 40a596d)
     - See row 8: TC after trim hardly follows I_COMP, so the 16 : 128 pair was not built.
   * - Crossings of the corners
     - ``make crossings`` (doc/crossings.md, commit dc688f7 with the record scripts uncommitted, schematic)
     - Every block works at every crossing. Supply rejection at ff, 105 C, 2.5 V was 37.5 dB; with the load mirror at 8/40 um it is 62.0 dB on the extracted core in the CI run (row psrr_supply_ends). The test-mode shift of 1.82 mV at ff, 105 C is the curvature correction itself; the row binds at 27 C.
   * - Supply rejection of the drawn amplifier: 49.2 dB at slow_cold against 61.0 dB with the amplifier as a schematic
     - psrr at slow_cold on the extracted core
     - Wiring from the load mirror's diode side to quiet nets, found by injecting a current at each node; with RP moved and the tracks reordered, 58.2 dB in the CI run.
   * - Wiring budgets of the plan on the extracted netlists
     - ``make budgets`` (CI run)
     - R1 wiring 0.12 ohm and the A against B path 0.05 ohm (budget 5 ohm each), PG to ground 0.21% of the compensation capacitor (budget 1.5%), A against B wiring capacitance 0.64 fF.
   * - Kit rules LU.b and wide-metal spacing on each drawn cell
     - ``make rules`` and tests/rules.test (CI run)
     - 0 violations on each cell; the tests build passing and failing layouts of each rule in both orders, and a missing or garbled layout fails.
   * - Planted faults
     - [[fault]] entries: default_code_zero (circuit, row vddd_off_output), comp_sub_mirror_width (circuit, row comp_lift; the model bench's comp_turn_on_c moves from about 78 to 41 C at typical), tar_reset_code_zero (register, row tar_failures) and core_res_wide_tracks (layout, caught by the wide-metal measure)
     - All four caught in the CI run's signoff faults checks.

Fourth review: the built design
-------------------------------

With every row of the specification met, the built circuit, its benches, the drawn core, the model, the register and the flow were read as at a design review, with the sign-off's run folders and short runs. None of these cases failed a locked row; each is a fault that fails on silicon or hides a margin.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covering run and result now
   * - 19
     - Start-up at fast_hot, 3.6 V released at 9.1 us with vref at 0.56 V while the amplifier's bias node was at 0.93 of its final 1.68 V; the reference collapsed to 0.29 V, the start-up engaged again, and vref rested near a DC solution at 0.69 V with det halfway up.
     - The vref and headroom sense and a new bias sense (bsen) each end in a Schmitt trigger; the injector stops at the vref trip, and pg is handed to the amplifier only when both senses release. Failed designs are in doc/failures.md (Start-up released before the amplifier was biased).
     - startup at every corner, 2.5 and 3.6 V: settling 26.52 to 45.43 us, peak 1.221 to 1.224 V (CI run of commit c60eb22). startup_escape, released from vref held at 0.69 V with det at the balance: back within 0.1% in 9.404 to 16.62 us, ending at 1.196 to 1.205 V (CI run of commit c60eb22). startup_mismatch_fast_hot, 20 samples at fast_hot, 2.5 V: 34.9 to 47.09 us.
   * - 20
     - Supply-sense dead band at slow_cold: below 2.32 V det parked at 0.9 to 1.0 V, MPSW half conducted from x at VDDA and vref followed VDDA - 1.13 V. A held-out 20 us dip to 1.2 V peaked at 1.44 V.
     - MPSW, the replica's bias and MPX follow one stage (act); ok's pull-down comes from vref (28 to 45 nA, against 0.89 to 1.60 uA through MNOKL), with 0.27 to 0.54 uA more while active for hysteresis; the output device is held off while ok is low.
     - supply_low, a 1 V/ms fall at every corner: output held within 0.1% down to 2 to 2.223 V (CI run of commit c60eb22). Supply dips in CI at 1.6, 0.4, 2.2, 1.2, 0.8 and 2.0 V: tt and fast_hot met, peak 1.227 to 1.237 V and back in 22.8 to 36.7 us; slow_cold missed, 1.287 V and 58.5 us at 2.5 V, 1.388 V at 3.6 V, where the run then stops with timestep too small, so signoff takes no figure of the rows (CI run of commit c60eb22); listed in signoff/pending. ``make dips`` (doc/dips.md): 40 of 42 dips met at the corners' own supplies (commit feec8bb); slow_cold 0.2 and 0.4 V peak at 1.324 and 1.287 V.
   * - 21
     - The start-up's pull-up nodes swung to -9 V in every ramp at fast_hot, with no wire load in the schematic; MNOKL drew 0.89 to 1.60 uA all the time.
     - A 40 fF MIM capacitor from each inner node to VDDA and wire loads on every node; ok's pull-down from vref. Released, the cell draws 0.11 to 0.24 uA (cell runs at the five supply and corner ends).
     - startup_node_min, the lowest voltage of any node of the cell during the ramp: -0.06924 to -0.03559 V (CI run of commit c60eb22).
   * - 22
     - comp_square's output sink MNO1 ran in triode at fast_hot, 3.6 V (0.128 V across it, 0.289 V saturation voltage), so the mirror gain was about 1.0, not 1.4, and comp_lift's least figure was 1.585 mV against 1.5.
     - MNO2 biased from a diode of its own (MNQ4): MNO1 is 157 to 195 mV above saturation at 105 C; gain 1.22.
     - comp at every corner: lift 1.683 to 2.29 mV, breakpoint 59.43 to 63.86 C (CI run of commit c60eb22). comp at tt with 20 mismatch samples (doc/margins.md, commit 41f7e94): lift mean 2.30 mV, sigma 0.72 mV, 14 of 20 samples outside 1.5 to 2.5 mV, following the breakpoint (ptat_gen's spread); recorded, not a row.
   * - 22b
     - Saturation margins: error_amp's load pair 46 mV at slow_cold, comp_sub's MNR2 and MNR4 32 mV at fast_hot, and iref_gen's loop gain 36 dB at fast_hot.
     - error_amp's RN 164 kohm and RP 267 kohm (redrawn), comp_sub's RC 10 segments, ptat_gen's bias output without its cascode. The 36 dB was the return through vref and the curvature chain at the loop bench's break; the OTA's own loop has 70 dB.
     - ``make margins`` (doc/margins.md): every analog device at least 60 mV above saturation, the least error_amp's input pair at ff, 3.6 V, 105 C (60 and 62 mV, against 24 and 25 before) and its load pair at ss, 2.5 V, -40 C (69 mV, against 46); run of commit 87d6528 with uncommitted changes, the circuit of the CI run. Row iref_ota_gain: 70.05 to 71.54 dB (CI run of commit c60eb22).
   * - 23
     - The ladder's PMOS switches leaked 3.2 nA into the B string at fast_hot, about 0.17 mV at vref, which the trim keeps.
     - NMOS switches alone.
     - Block run of the ladder at ff, 105 C, code 64: 0.05 nA out of B and 0.01 nA out of A. The model bench's leak_105_na: -0.050 to -0.053 nA at 105 C (CI run of commit c60eb22). psrr_supply_ends: 66.38 to 73.46 dB over the corners at both supply ends (CI run of commit c60eb22).
   * - 24
     - The merged RN and RP of the extracted error_amp dropped 30 of 32 contact heads (-1.05%); npn_array's own metal was not in the A-against-B budget.
     - error_amp enters through signoff's own extraction, each chain as drawn; npn_array's paths are solved as a resistor grid on its GDS (scripts/npn_paths.py, with tests on layouts of known resistance).
     - ``make budgets``: A collector path 3.10 ohm and emitters 0.28 ohm, B 1.35 and 0.04 ohm, A against B 2.00 ohm in npn_array and 0.05 ohm in core_res (2.05 of 5 ohm); R1 wiring with the B path 1.50 ohm.
   * - 25
     - The comp_sub fault failed only comp_lift, so no model figure moved in CI.
     - Row model_comp_turn_on (50 to 95 C) on the model bench's fitted turn-on, and a second fault entry on it.
     - Row model_comp_turn_on 79.1 to 81.2 C and model_error 0.02254 to 0.03103 mV (CI run of commit a31f107); the fault entry comp_sub_mirror_width_model is caught in the same run.
   * - 26
     - flow/constraint.sdc launched tdi and tupd from tck's rising edge while the tester drives them 2 ns after the falling edge; the datasheet gave no input setup or hold.
     - Input delays from the falling edge (1 to 3 ns); the flow prints the pins' setup and hold, which the datasheet states.
     - tar_flow: slack 0.399 ns at the slow corner and 0.137 ns at the fast one, no route violation (CI run of commit c60eb22); the pins need the setup and hold in the datasheet.
   * - 27
     - TC after trim over 30 samples: mean 8.34, sigma 2.66, worst 15.46 ppm/C.
     - The record split by block (``make mismatch_split``).
     - doc/mismatch.md, section Split by block: with 30 samples a group on the circuit of commit c1e552a, error_amp alone gives a TC sigma of 2.12 ppm/C (63% of the variance), the curvature chain 1.47 (31%), npn_array 0.34; the chain is second, not level with the amplifier, so the chopped amplifier is the next fix; core_res with trim_ladder, the rest and the whole record on that circuit were not run at 30 samples.
   * - 16b
     - signoff's own extraction of npn_array (selft=1, shorted dummies kept) no longer stalled start-up, so the whole sign-off was to be run on it.
     - Not taken.
     - The whole sign-off on it (circuit of commit bdc01ae) needed gmin stepping at most trim points and found no operating point at fast_hot, code 64; stopped after the trim bench. Row selft_extraction stays pending with a 'tool:' reason.
   * - 28
     - Documents: the detector's release level was given as 0.7 V; the model's NaN claim held only after an input change.
     - Reset window stated without a level; the model's sentence narrowed.
     - Documents only; no run.
   * - 29
     - Shipped typical model parameters stale: 3.25 mV off at code 0, 105 C; no row read the file.
     - File rewritten; row model_shipped reads it at five codes.
     - model_shipped 0.189 mV (CI run of commit a31f107).
   * - 30
     - At ss, 105 C, 2.5 V start-up held vref on its sense's trip: 62.6 us.
     - Once the bias is up, the replica copies the amplifier's PTAT bias.
     - 48.98 us; 20 mismatch samples up to 53.28 us, pending (CI run of commit a31f107).
