# Crossings of the corners

The specification's corners pair slow transistors with the low supply and cold, and fast ones with the high supply and hot. The supply and temperature ranges allow the other pairings too, so each block's shortest bench is run once at these crossings: ss at -40 C and 3.6 V, ff at 105 C and 2.5 V, the skewed corners sf and fs for the level shifters and the ladder's decoders at both supply ends, and each passive corner (res, cap, hbt at wcs and bcs) against typical transistors. The run is a make target (`make crossings`, scripts/crossings.tcl with benches/crossings.toml) and not a CI row. Every case runs on the schematic netlists, and its rows are judged by `signoff sim` against the specification's bars and the project's own rows, at whichever corner the case names, so a bar that binds only at some corners is printed here as a record at the others.

Written by scripts/crossings.tcl from the run of commit dc688f7 with uncommitted changes on 2026-12-24.

| Case | Bench | Corner | Conditions | Figures | Rows |
|---|---|---|---|---|---|
| ss_cold_3v6_operating | operating | ss_cold_3v6 (ss, res wcs, cap wcs, hbt wcs) | -40 C, VDDA 3.6 V, VDDD 1.08 V | vref_v 1.2052, idd_ua 28.723, vref_peak_v 1.2078, vref_test_v 1.2052, shift_mv 0.00023875, atest_v 0.36043 | vref_corners met, supply_current met, testmode_shift met, operating_overshoot met |
| ss_cold_3v6_psrr | psrr | ss_cold_3v6 (ss, res wcs, cap wcs, hbt wcs) | -40 C, VDDA 3.6 V, VDDD 1.08 V | psrr_db 62.672, psrr_1k_db 71.694, worst_db 22.438 | psrr_10k met |
| ss_cold_3v6_loop_core | loop_core | ss_cold_3v6 (ss, res wcs, cap wcs, hbt wcs) | -40 C, VDDA 3.6 V, VDDD 1.08 V | dc_gain_db 85.836, crossover_hz 77098, pm_deg 66.648, gm_db 18.548 | core_phase_margin met, core_gain_margin met |
| ss_cold_3v6_loop_iref | loop_iref | ss_cold_3v6 (ss, res wcs, cap wcs, hbt wcs) | -40 C, VDDA 3.6 V, VDDD 1.08 V | dc_gain_db 73.379, crossover_hz 3.5008e+05, pm_deg 52.903, gm_db 14.526 | iref_phase_margin met, iref_gain_margin met |
| ss_cold_3v6_comp | comp | ss_cold_3v6 (ss, res wcs, cap wcs, hbt wcs) | -40 to 105 C, VDDA 3.6 V, VDDD 1.08 V | breakpoint_c 62.62, ipl_105_na 275.07, icomp_27_na 1.1175e-06, icomp_105_na 86.301, icomp_test_105_na 3.5294e-05, lift_105_mv 1.6776 | comp_breakpoint met, comp_lift met, comp_cold met, comp_gated met |
| ff_hot_2v5_operating | operating | ff_hot_2v5 (ff, res bcs, cap bcs, hbt bcs) | 105 C, VDDA 2.5 V, VDDD 1.32 V | vref_v 1.197, idd_ua 45.761, vref_peak_v 1.2046, vref_test_v 1.1952, shift_mv 1.8238, atest_v 0.60532 | vref_corners met, supply_current met, testmode_shift missed, operating_overshoot met |
| ff_hot_2v5_line | line | ff_hot_2v5 (ff, res bcs, cap bcs, hbt bcs) | 105 C, VDDA 2.5 to 3.6 V, VDDD 1.32 V | reg_mv_per_v 0.96611, reg_code0_mv_per_v 1.0616, reg_code127_mv_per_v 0.91869 | line_regulation met, line_code0 met, line_code127 met |
| ff_hot_2v5_psrr | psrr | ff_hot_2v5 (ff, res bcs, cap bcs, hbt bcs) | 105 C, VDDA 2.5 V, VDDD 1.32 V | psrr_db 37.511, psrr_1k_db 37.809, worst_db 21.774 | psrr_10k missed |
| ff_hot_2v5_loop_core | loop_core | ff_hot_2v5 (ff, res bcs, cap bcs, hbt bcs) | 105 C, VDDA 2.5 V, VDDD 1.32 V | dc_gain_db 73.528, crossover_hz 89882, pm_deg 62.767, gm_db 19.077 | core_phase_margin met, core_gain_margin met |
| ff_hot_2v5_loop_iref | loop_iref | ff_hot_2v5 (ff, res bcs, cap bcs, hbt bcs) | 105 C, VDDA 2.5 V, VDDD 1.32 V | dc_gain_db 35.457, crossover_hz 3.6776e+05, pm_deg 53.677, gm_db 14.285 | iref_phase_margin met, iref_gain_margin met |
| ff_hot_2v5_comp | comp | ff_hot_2v5 (ff, res bcs, cap bcs, hbt bcs) | -40 to 105 C, VDDA 2.5 V, VDDD 1.32 V | breakpoint_c 60.695, ipl_105_na 349.77, icomp_27_na 1.2597e-09, icomp_105_na 112.96, icomp_test_105_na 3.4896e-05, lift_105_mv 1.8065 | comp_breakpoint met, comp_lift met, comp_cold met, comp_gated met |
| sf_operating_2.5 | operating | sf (sf) | 27 C, VDDA 2.5 V, VDDD 1.08 V | vref_v 1.2012, idd_ua 35.123, vref_peak_v 1.2081, vref_test_v 1.2012, shift_mv 0.019598, atest_v 0.47047 | vref_corners met, supply_current met, testmode_shift met, operating_overshoot met |
| sf_operating_3.6 | operating | sf (sf) | 27 C, VDDA 3.6 V, VDDD 1.08 V | vref_v 1.2011, idd_ua 35.775, vref_peak_v 1.2078, vref_test_v 1.2011, shift_mv 0.0035316, atest_v 0.47255 | vref_corners met, supply_current met, testmode_shift met, operating_overshoot met |
| fs_operating_2.5 | operating | fs (fs) | 27 C, VDDA 2.5 V, VDDD 1.08 V | vref_v 1.2012, idd_ua 35.103, vref_peak_v 1.2065, vref_test_v 1.2011, shift_mv 0.012377, atest_v 0.47048 | vref_corners met, supply_current met, testmode_shift met, operating_overshoot met |
| fs_operating_3.6 | operating | fs (fs) | 27 C, VDDA 3.6 V, VDDD 1.08 V | vref_v 1.2011, idd_ua 35.716, vref_peak_v 1.2074, vref_test_v 1.2011, shift_mv 0.0021905, atest_v 0.47261 | vref_corners met, supply_current met, testmode_shift met, operating_overshoot met |
| sf_trim_codes_2.5 | trim_codes | sf (sf) | 27 C, VDDA 2.5 V, VDDD 1.08 V | vref_code64_v 1.2012, step_7_8_mv 0.914, step_63_64_mv 0.923, step_64_65_mv 0.924, range_down_pct 4.8938, range_up_pct 4.8759, return_0_mv 0.02 | step_7_8 met, step_63_64 met, step_64_65 met, trim_range_down met, trim_range_up met |
| sf_trim_codes_3.6 | trim_codes | sf (sf) | 27 C, VDDA 3.6 V, VDDD 1.08 V | vref_code64_v 1.2011, step_7_8_mv 0.914, step_63_64_mv 0.923, step_64_65_mv 0.925, range_down_pct 4.8953, range_up_pct 4.8762, return_0_mv 0.004 | step_7_8 met, step_63_64 met, step_64_65 met, trim_range_down met, trim_range_up met |
| fs_trim_codes_2.5 | trim_codes | fs (fs) | 27 C, VDDA 2.5 V, VDDD 1.08 V | vref_code64_v 1.2011, step_7_8_mv 0.914, step_63_64_mv 0.924, step_64_65_mv 0.924, range_down_pct 4.8945, range_up_pct 4.8759, return_0_mv 0.013 | step_7_8 met, step_63_64 met, step_64_65 met, trim_range_down met, trim_range_up met |
| fs_trim_codes_3.6 | trim_codes | fs (fs) | 27 C, VDDA 3.6 V, VDDD 1.08 V | vref_code64_v 1.2011, step_7_8_mv 0.914, step_63_64_mv 0.923, step_64_65_mv 0.925, range_down_pct 4.8955, range_up_pct 4.8762, return_0_mv 0.003 | step_7_8 met, step_63_64 met, step_64_65 met, trim_range_down met, trim_range_up met |
| res_wcs_operating | operating | res_wcs (tt, res wcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | vref_v 1.1983, idd_ua 32.311, vref_peak_v 1.2043, vref_test_v 1.1983, shift_mv 0.0046755, atest_v 0.46993 | vref_corners met, supply_current met, testmode_shift met, operating_overshoot met |
| res_bcs_operating | operating | res_bcs (tt, res bcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | vref_v 1.2043, idd_ua 39.331, vref_peak_v 1.2092, vref_test_v 1.2043, shift_mv 0.0037966, atest_v 0.47422 | vref_corners met, supply_current met, testmode_shift met, operating_overshoot met |
| cap_wcs_operating | operating | cap_wcs (tt, cap wcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | vref_v 1.2011, idd_ua 35.474, vref_peak_v 1.2046, vref_test_v 1.2011, shift_mv 0.0041457, atest_v 0.47208 | vref_corners met, supply_current met, testmode_shift met, operating_overshoot met |
| cap_bcs_operating | operating | cap_bcs (tt, cap bcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | vref_v 1.2011, idd_ua 35.472, vref_peak_v 1.2078, vref_test_v 1.2011, shift_mv 0.0044905, atest_v 0.47208 | vref_corners met, supply_current met, testmode_shift met, operating_overshoot met |
| hbt_wcs_operating | operating | hbt_wcs (tt, hbt wcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | vref_v 1.2104, idd_ua 35.589, vref_peak_v 1.2157, vref_test_v 1.2104, shift_mv 0.0043461, atest_v 0.4721 | vref_corners met, supply_current met, testmode_shift met, operating_overshoot met |
| hbt_bcs_operating | operating | hbt_bcs (tt, hbt bcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | vref_v 1.194, idd_ua 35.383, vref_peak_v 1.199, vref_test_v 1.194, shift_mv 0.0042623, atest_v 0.47206 | vref_corners met, supply_current met, testmode_shift met, operating_overshoot met |
| res_wcs_startup | startup | res_wcs (tt, res wcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | vce_max_v 0.6689, vref_peak_v 1.2043, settle_us 30.082, ptat_settle_us 30.902, vref_final_v 1.1982 | startup_corners met, startup_ptat met, npn_vce met, startup_overshoot met |
| res_bcs_startup | startup | res_bcs (tt, res bcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | vce_max_v 0.67399, vref_peak_v 1.2092, settle_us 29.807, ptat_settle_us 31.647, vref_final_v 1.2043 | startup_corners met, startup_ptat met, npn_vce met, startup_overshoot met |
| cap_wcs_startup | startup | cap_wcs (tt, cap wcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | vce_max_v 0.6712, vref_peak_v 1.2046, settle_us 30.22, ptat_settle_us 30.94, vref_final_v 1.2011 | startup_corners met, startup_ptat met, npn_vce met, startup_overshoot met |
| cap_bcs_startup | startup | cap_bcs (tt, cap bcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | vce_max_v 0.6714, vref_peak_v 1.2078, settle_us 29.366, ptat_settle_us 31.766, vref_final_v 1.2011 | startup_corners met, startup_ptat met, npn_vce met, startup_overshoot met |
| hbt_wcs_startup | startup | hbt_wcs (tt, hbt wcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | vce_max_v 0.67927, vref_peak_v 1.2157, settle_us 29.74, ptat_settle_us 31.42, vref_final_v 1.2104 | startup_corners met, startup_ptat met, npn_vce met, startup_overshoot met |
| hbt_bcs_startup | startup | hbt_bcs (tt, hbt bcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | vce_max_v 0.66518, vref_peak_v 1.199, settle_us 29.698, ptat_settle_us 31.318, vref_final_v 1.194 | startup_corners met, startup_ptat met, npn_vce met, startup_overshoot met |
| cap_wcs_loop_core | loop_core | cap_wcs (tt, cap wcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | dc_gain_db 97.593, crossover_hz 77107, pm_deg 67.742, gm_db 19.361 | core_phase_margin met, core_gain_margin met |
| cap_bcs_loop_core | loop_core | cap_bcs (tt, cap bcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | dc_gain_db 97.593, crossover_hz 92321, pm_deg 63.559, gm_db 17.672 | core_phase_margin met, core_gain_margin met |
| cap_wcs_loop_iref | loop_iref | cap_wcs (tt, cap wcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | dc_gain_db 71.544, crossover_hz 3.4565e+05, pm_deg 54.454, gm_db 14.69 | iref_phase_margin met, iref_gain_margin met |
| cap_bcs_loop_iref | loop_iref | cap_bcs (tt, cap bcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | dc_gain_db 71.544, crossover_hz 3.8475e+05, pm_deg 51.412, gm_db 13.891 | iref_phase_margin met, iref_gain_margin met |
| cap_wcs_psrr | psrr | cap_wcs (tt, cap wcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | psrr_db 63.264, psrr_1k_db 84.613, worst_db 22.357 | psrr_10k met |
| cap_bcs_psrr | psrr | cap_bcs (tt, cap bcs) | 27 C, VDDA 3.3 V, VDDD 1.2 V | psrr_db 63.086, psrr_1k_db 83.947, worst_db 22.111 | psrr_10k met |

## Findings

Every block works at every crossing, and every row is met except the two below. Only the first is a fault of the design.

Supply rejection at ff, 105 C and 2.5 V is 37.5 dB at 10 kHz against the specification's 40 dB, and 37.8 dB at 1 kHz, so the path is at DC and not through a capacitance. The error amplifier's load mirror (XMPL1 and XMPR1, 4/40 um hv PMOS) needs 1.41 V of source-gate voltage there, because the long device is weak and the mobility is low when hot. Its self-biased cascode node x then sits at 0.94 V, which leaves the NMOS cascode on the diode side (XMNC1) with 0.07 V across it. The folding node f1 follows VDDA at -8 dB, the amplifier's DC gain drops from 86 to 73.5 dB, and vref moves by 0.76 mV between 2.5 and 2.7 V but only 0.3 mV from 2.7 to 3.6 V. The same cause gives the line regulation of 0.97 mV/V at this crossing, which meets 2 mV/V but is far above the 0.01 to 0.02 mV/V of the slow corner. Scratch runs of the schematic with the mirror widened gave 64.0 dB (8/40 um) and 64.6 dB (12/40 um), with the core loop's phase margin at 59.3 degrees (ff, 105 C, 2.5 V) and 62.9 degrees (ss, -40 C, 3.6 V) for 12/40 um. A lower cascode bias alone (XRN of 250 um) reached only 47.6 dB. The amplifier is a drawn cell, so the fix needs its generator, schematic and layout changed and its DRC and LVS run again, and it is not built yet.

The test-mode shift at ff and 105 C is 1.82 mV against the 0.5 mV bar. This is the curvature correction itself, which test mode switches off (the comp bench gives a lift of 1.81 mV at 105 C at the same corner). The specification binds the shift at 27 C, where every crossing gives 0.02 mV or less.

The reference-current loop keeps 35.5 dB of DC gain at ff, 105 C and 2.5 V, against 71 to 73 dB at the other crossings. Its margins are met and vfb stays within 0.26 mV of vref, but the output PMOS of iref_gen (XMPR1, 16/20 um) has 0.69 V across it for a source-gate voltage of 1.05 V, so it is close to leaving saturation as well.

The level shifters and the ladder's decoders switch every bit in both directions at sf and fs with VDDD at 1.08 V and VDDA at 2.5 and 3.6 V. The trim_codes bench steps the code within one transient, because an operating point at each code from the starting guess did not converge at codes 7 and 63 at sf and 2.5 V (gmin and source stepping and the transient operating point all failed). The transient also shows that code 0 returns to within 0.02 mV after code 127.

The operating bench powers the circuit up from a computed operating point at zero supply, not from `uic` as the start-up bench does, so its peak output (1.208 V at ss, -40 C, 3.6 V) is not the start-up row's case. The start-up bench at ss, -40 C and 3.6 V already runs in CI, at the slow corner's high supply.

The curvature current turns on at 62.6 C at ss, -40 C, 3.6 V and at 60.7 C at ff, 105 C, 2.5 V, with 1.68 and 1.81 mV of lift at 105 C, inside the 50 to 70 C breakpoint budget of the design review.
