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
