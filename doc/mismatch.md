# Mismatch record

This record shows how the trimmed reference spreads over mismatch at typical (tt, 3.3 V). Each of 30 fixed-seed samples is trimmed by the tester's code search at 27 C, then swept from -40 to 105 C in 15 C steps at that code, on the extracted drawn core. It is a make target (`make mismatch`, scripts/mismatch.tcl) and not a CI row, because it takes about 570 whole-circuit operating points.

Written by scripts/mismatch.tcl from the run of commit 40a596d on 2026-12-24.

| Sample | TC after trim (ppm/C) | Largest departure from 1.2 V (mV) | I_COMP at 105 C (nA) | Error before trim (%) | Code |
|---|---|---|---|---|---|
| 1 | 5.24 | 1.386 | 96.9 | +0.118 | 62 |
| 2 | 5.86 | 1.133 | 103.3 | -0.696 | 73 |
| 3 | 5.93 | 0.941 | 91.8 | -3.226 | 108 |
| 4 | 6.84 | 1.018 | 98.4 | +0.787 | 54 |
| 5 | 7.23 | 1.476 | 138.3 | +0.969 | 51 |
| 6 | 11.31 | 2.020 | 100.6 | -0.180 | 66 |
| 7 | 6.65 | 1.001 | 119.2 | +2.208 | 36 |
| 8 | 7.69 | 0.831 | 102.3 | -0.952 | 77 |
| 9 | 5.84 | 0.616 | 81.5 | -1.025 | 78 |
| 10 | 11.20 | 1.145 | 108.2 | -2.731 | 101 |
| 11 | 7.66 | 1.693 | 101.6 | +0.344 | 59 |
| 12 | 10.56 | 1.969 | 86.7 | -1.010 | 77 |
| 13 | 14.38 | 1.954 | 109.2 | -0.359 | 69 |
| 14 | 5.68 | 0.513 | 115.2 | +1.280 | 48 |
| 15 | 15.46 | 1.956 | 57.5 | -1.576 | 85 |
| 16 | 7.36 | 0.984 | 87.4 | +0.560 | 57 |
| 17 | 7.52 | 1.298 | 98.6 | +1.087 | 50 |
| 18 | 6.75 | 0.778 | 138.2 | -0.986 | 77 |
| 19 | 8.10 | 0.873 | 103.2 | +1.357 | 47 |
| 20 | 6.52 | 1.156 | 103.1 | +0.376 | 59 |
| 21 | 6.80 | 0.826 | 29.2 | -0.349 | 69 |
| 22 | 8.73 | 1.232 | 79.9 | -0.367 | 69 |
| 23 | 8.82 | 1.675 | 117.1 | +3.253 | 23 |
| 24 | 12.21 | 2.084 | 63.2 | -0.920 | 76 |
| 25 | 7.52 | 1.202 | 101.4 | -0.012 | 64 |
| 26 | 7.71 | 1.229 | 76.8 | +0.470 | 58 |
| 27 | 8.17 | 0.918 | 126.0 | -0.223 | 67 |
| 28 | 7.27 | 1.280 | 135.2 | +1.371 | 46 |
| 29 | 6.19 | 1.010 | 134.8 | -0.709 | 73 |
| 30 | 12.94 | 1.370 | 116.4 | +1.176 | 49 |

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| TC after trim (ppm/C) | 8.338 | 2.656 | 5.235 | 15.46 |
| Largest departure (mV) | 1.252 | 0.4321 | 0.5132 | 2.084 |
| I_COMP at 105 C (nA) | 100.7 | 24.4 | 29.23 | 138.3 |
| Error before trim (%) | 0.001128 | 1.344 | -3.226 | 3.253 |

## Split by block

The same record with mismatch in one group of cells at a time and every other cell nominal shows which block sets the spread. Run it with `make mismatch_split` (scripts/mismatch_split.tcl, benches split_* of the record's configuration); it takes about 1 hours on 3 cores.

Each split bench runs the record's trim and sweep on a copy of the cells in which the other cells are nominal: their MOS, npn and MIM devices take mm_ok=0 on the instance, and their resistors are the nominal library's rppd, because the kit's mismatch resistors keep one sigma of shift with mm_ok=0 (nsmm = gauss(1, 1, 0) = 1). A .param mm_ok=0 in an enclosing subcircuit does not reach the devices, since each device's own default mm_ok=1 wins. Nominal devices draw nothing, so seed k falls on other devices than in the whole record's sample k: compare the statistics, not the samples. The root sum of squares takes the groups as independent, which they are, and treats the TC after trim as linear in the offsets, which it is only roughly (a box TC has a floor).

Written by scripts/mismatch_split.tcl from the run of commit e4a47c5 on 2026-12-25, 3 samples a group, the whole record rerun on the same commit. With every cell nominal the run gives the nominal figures: TC after trim 6.495 ppm/C, I_COMP at 105 C 102.8 nA, error before trim +0.078%.

| Mismatch in | TC after trim, mean (ppm/C) | TC sigma (ppm/C) | TC worst (ppm/C) | Share of TC variance (%) | Error before trim, sigma (%) | I_COMP at 105 C, mean (nA) | I_COMP sigma (nA) |
|---|---|---|---|---|---|---|---|
| error_amp | 5.50 | 0.15 | 5.65 | 5 | 0.049 | 102.2 | 0.1 |
| npn_array | 6.43 | 0.39 | 6.80 | 36 | 0.985 | 102.7 | 0.4 |
| core_res, trim_ladder | 6.28 | 0.13 | 6.37 | 4 | 0.205 | 102.8 | 0.3 |
| ptat_gen, iref_gen, comp_sub, comp_square | 6.33 | 0.49 | 6.71 | 55 | 0.000 | 106.0 | 6.3 |
| level_shifter, startup, test_mux | 6.50 | 0.00 | 6.50 | 0 | 0.000 | 102.8 | 0.0 |
| Root sum of squares of the groups | | 0.65 | | 100 | 1.008 | | 6.3 |
| Every cell (whole record) | 8.18 | 2.10 | 9.86 | | 1.590 | 97.9 | 8.0 |
| No cell (nominal) | 6.50 | | | | | 102.8 | |

The largest share of the TC variance is that of ptat_gen, iref_gen, comp_sub, comp_square: a TC sigma of 0.49 of the groups' 0.65 ppm/C.

## What sets the spread

The 30-sample split runs that have finished, on the circuit of commit c1e552a (runs of commits 44141b8 for error_amp, 417744c for npn_array and 6cdb1a7 for the curvature chain; the commits between them change only the split script and the documents). The whole record here is the committed one of commit 40a596d, another commit, since the rerun on this circuit has not finished; its TC sigma of 2.656 ppm/C is the base of the share column. Samples whose temperature sweep found no operating point are left out (design failures, Temperature sweeps of mismatch samples without an operating point).

| Mismatch in | Samples | TC after trim, mean (ppm/C) | TC sigma (ppm/C) | TC worst (ppm/C) | Share of the whole record's TC variance (%) | Error before trim, sigma (%) | I_COMP at 105 C, mean (nA) | I_COMP sigma (nA) |
|---|---|---|---|---|---|---|---|---|
| error_amp | 28 of 30 | 7.80 | 2.12 | 12.64 | 63 | 0.182 | 102.7 | 0.5 |
| npn_array | 27 of 30 | 6.48 | 0.34 | 7.09 | 2 | 1.000 | 102.7 | 0.3 |
| ptat_gen, iref_gen, comp_sub, comp_square | 28 of 30 | 6.63 | 1.47 | 10.48 | 31 | 0.000 | 95.1 | 28.7 |
| Root sum of squares of these three | | | 2.60 | | 96 | 1.016 | | 28.7 |
| Every cell, commit 40a596d | 30 of 30 | 8.34 | 2.66 | 15.46 | 100 | 1.344 | 100.7 | 24.4 |
| No cell (nominal), commit 44141b8 | 1 | 6.50 | | | | +0.078 (its error) | 102.8 | |

- The error amplifier dominates. Its mismatch alone gives a TC sigma of 2.12 ppm/C and a worst of 12.64, 63 % of the whole record's TC variance, with an error before trim of only 0.18 % sigma (about 2.2 mV at VREF). Its TC grows with the size of that error on either side: samples within ±0.04 % of zero error lie at 5.1 to 6.1 ppm/C, those beyond ±0.25 % at 8.2 to 12.6 ppm/C. An offset constant in temperature, turned into a tilt by the one-point PTAT trim, is what this shows.
- The curvature chain comes second, not level with the amplifier: a TC sigma of 1.47 ppm/C (31 % of the variance) and a worst of 10.48. Its own mismatch gives an I_COMP sigma of 28.7 nA at 105 C, as large as the whole record's 24.4 nA, so the I_COMP spread is the chain's own. Its TC falls as I_COMP rises up to about 125 nA (4.6 to 5.2 ppm/C at 118 to 134 nA) and rises below the nominal 103 nA (8.5 to 10.5 ppm/C at 22 to 61 nA), so the nominal I_COMP sits below the TC's best value.
- npn_array sets most of the error before trim (1.0 % sigma) but little TC (0.34 ppm/C sigma), since its error is PTAT and the trim takes it out.
- The three groups' root sum of squares, 2.60 ppm/C, is close to the whole record's 2.66 ppm/C of commit 40a596d, so the blocks' shares add as independent terms. The 3-sample proof in the section above showed far smaller group sigmas; three samples were too few.
- Not yet run at 30 samples: core_res with trim_ladder, the rest (level_shifter, startup, test_mux) and the whole record on this circuit. In the 3-sample proof they gave TC sigmas of 0.13 and 0.00 ppm/C. `make mismatch_split MISMATCH_SPLIT_OPTIONS="-samples 30 -j 3 -keep"` finishes them, keeps the runs above, and rewrites the section above with all six.
