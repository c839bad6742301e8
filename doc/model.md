# arkgap real-number model

`model/arkgap.sv` is a real-number SystemVerilog model of the reference for your chip-level simulations. It computes vref from the same core equation that the transistors obey, with every term fitted from a run of the block that sets it, so it tracks the circuit over temperature, supply and trim code at the corner whose parameters it reads. It is static: outputs follow inputs in zero time.

## Ports

| Port | Type | Unit | Function |
| --- | --- | --- | --- |
| vdda | input real | V | analog supply |
| temp | input real | C | die temperature |
| trim[6:0] | input logic | | trim code, as the register drives it |
| test_en | input logic | | test mode |
| vref | output real | V | reference output |
| atest | output real | V | V_PTAT in test mode, 0.0 otherwise (a real net can't be high impedance) |

Once any input has changed, an X or Z on any trim bit or on test_en makes vref and atest NaN. While every input holds its value from time zero, both outputs read 0.0, as for a missing supply. Below 2.3 V of vdda the model gives 0.0 on both outputs. That level is a power-good stand-in and was not fitted to the circuit's dropout. Inside the model, `icomp` holds the curvature current in amperes.

The parameters come from `arkgap_params.svh`, found on the include path. The committed `model/arkgap_params.svh` holds the typical corner and is typed out by `make model_parameters`; run it again after any change to the circuit, since the row model_shipped reads this file in every CI run and fails on a stale one. For another corner, take the file that the model bench writes into its run folder.

## Equations

With T the temperature in C, dT = T - 27 and VT = kT/q:

| Term | Form in the model | Block run that fits it |
| --- | --- | --- |
| R1, R2a, R2b, Rt, Rb | R_0 (1 + TC1 dT + TC2 dT²), one rppd law for all five | core_res, each port held at the core's own node voltage |
| ladder | code · RSTEP (rppd law) + switch pair, quadratic in dT, linear in vdda | trim_ladder at codes 0, 64 and 127 and at a second supply |
| dummy pair | quadratic in dT, linear in vdda | trim_ladder |
| leakage into the B string and the dummy pair | cubic in dT, scaled by vdda | trim_ladder, current leaving nb and qa less the forced 5 uA |
| amplifier error e = A - B | quadratic in dT, linear in vdda | error_amp in a bench loop into the core's load, at the core's common mode |
| VBE1, ΔVBE | cubics in dT at the run currents, plus n VT ln(I / I_run) for each group, n linear in dT | npn_array at the core's branch currents and 10% above |
| I_COMP | zero below T_ON, a cubic in T - T_ON above it, T_ON moved by vref through I_REF; 0 in test mode | ptat_gen, iref_gen, comp_sub and comp_square with vtop and the bias node held, vref at 1.2 V and 2% above |
| atest | quadratic in dT | the same chain with test_en set, into the tester's 10 Mohm |

The diode currents I_B (in R1) and I_A (in Q1) are solved by fixed-point iteration:

- I_B = (ΔVBE - e) / R1
- I_A = I_leak,A + ((R2b + R_ladder)(I_B - I_leak,B) - e) / (R2a + R_dummy)

and then

- VTOP = VBE1 + (R2a + R_dummy)(I_A - I_leak,A)
- vref = VTOP (1 + Rt/Rb) + Rt (I_A - I_leak,A + I_B - I_leak,B + I_COMP)

where I_COMP turns on at T_ON + T_ON_V (vref - 1.2 V), solved twice with vref.

## How the parameters are made

The model bench (`benches/model.tcl`, bench `model`) runs the blocks above at the corner that it is given, on the same netlists as every other bench (the drawn core extracted), fits the parameters and writes `arkgap_params.svh`. It then runs the model in Icarus at all 128 codes at 27 C and takes the code nearest 1.2 V, as a tester would. It compares the model with the whole circuit at 27 C first (codes 0, 64, 127, that code, and test mode), then over -40 to 105 C in 5 C steps at that code. It prints the largest difference as `error_mv` and every fitted parameter as a figure. The bench `model_shipped` (`benches/model_shipped.tcl`) runs the committed file in the same way at tt, over -40 to 105 C at codes 0, 25, 103, 127 and the code it trims to. The block runs of the ladder, whose decoder nodes have no guess, and of the amplifier at its second supply, whose guess is for the corner's own, reach their first point by gmin stepping; the whole circuit's sweeps do not, but for one point at slow_cold, as in the trim bench. Its temperature sweeps, as every temperature sweep of the whole circuit, the line bench and the trim code sweep, use reltol = 1e-5, because at the default 1e-3 a DC sweep's diode voltages kept up to 0.2 mV of the previous point's solution.

## Terms left out

| Term | Size at vref | Where it was seen |
| --- | --- | --- |
| Each resistor's own temperature law in place of one rppd law (fit residual 48 to 58 ppm) | under 0.03 mV | core_res figure rppd_law_residual_ppm |
| The curvature chain against the whole circuit: vtop and the bias node held at the guess, the cubic's shape taken at 1.2 V | up to 0.04 mV from 80 to 105 C | model bench, each corner |
| A rest that grows towards -40 C, whose cause was not isolated | 0.023 to 0.042 mV at -40 C | model bench, each corner |
| The amplifier's error in the bench loop against the core | about 0.02 mV | fast_hot at 105 C: -5.9 uV against -7.9 uV at the inputs |
| I_COMP's shape away from the trimmed code: the turn-on moves with vref, so at low codes the cubic is used above the span it was fitted on | up to 0.19 mV at code 0, 105 C | model_shipped at tt, figure error_code0_mv |
| Ladder nonlinearity (0.05 to 0.24 ohm) | under 0.004 mV | trim_ladder figure ladder_nonlinearity_ohm |
| Fit residuals of VBE1 and ΔVBE (under 2 and 1 uV) | under 0.01 mV | npn figures vbe1_fit_residual_uv, dvbe_fit_residual_uv |

These add up to about 0.15 mV at the worst at the trimmed code, and the bench's own comparison of all of them together is the model row. The model also has no dynamics (start-up, settling, supply rejection against frequency, noise), no mismatch (its parameters are those of a corner, without samples), no output impedance or load on vref and atest, and no logic supply: with VDDD low the macro forces code 64 and test_en 0 itself, which your register's reset gives the model too.

## Results

From the CI run of commit a31f107.

| Row | Corner | Largest difference |
| --- | --- | --- |
| model_error | tt | 0.02254 mV |
| model_error | slow_cold | 0.03103 mV |
| model_error | fast_hot | 0.02852 mV |
| model_shipped | tt | 0.1894 mV |

model_shipped by code: code 0: 0.189 mV, code 25: 0.0307 mV, code 63: 0.0221 mV, code 103: 0.0221 mV, code 127: 0.0207 mV.
