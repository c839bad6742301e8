# Saturation margins

This record gives each MOS device's margin of saturation: VDS - VDSAT for an NMOS, VSD - VSDsat for a PMOS, as the kit's PSP model prints them, so a positive figure means saturated. You get it with `make margins` (scripts/margins.tcl), which solves the whole circuit on its schematic netlists at the reset code in normal mode, from the bench guess, at the three corners' transistors and supplies (tt at 3.3 V, ss at 2.5 V, ff at 3.6 V) and the two crossings (ss at 3.6 V, ff at 2.5 V), each with its corner's passives: at 27 C and at the corner's own end of the range, with tt and ss at both ends, thirteen points in all. Each point is reached by Newton from the guess or by a sweep from such a point. The rectifier conducts above the breakpoint only, so the devices that carry its current (comp_sub's subtraction and diode, the squarer's rectifier and output) are judged at 105 C; every other analog device is judged at every point. Switches, logic and the start-up circuit are not judged and are listed a group to a line. A series stack of long devices (the squarer's 2 nA bleeds) is judged at its drain end. Every figure under 50 mV is a device to mend. The run prints every device at every point into build/margins/margins.txt.

Written by scripts/margins.tcl from the run of commit 87d6528 with uncommitted changes on 2026-12-25.

| Device | Role | Least margin (mV) | Where (transistors, VDDA, temperature, drain current) |
|---|---|---|---|
| xls6: 13 devices | logic (level shifter) | not judged | - |
| xls5: 13 devices | logic (level shifter) | not judged | - |
| xls4: 13 devices | logic (level shifter) | not judged | - |
| xls3: 13 devices | logic (level shifter) | not judged | - |
| xls2: 13 devices | logic (level shifter) | not judged | - |
| xls1: 13 devices | logic (level shifter) | not judged | - |
| xls0: 13 devices | logic (level shifter) | not judged | - |
| xlst: 13 devices | logic (level shifter) | not judged | - |
| xcore.xladder: 279 devices | switch or logic (trim ladder) | not judged | - |
| xcore.xamp.xmnb | analog | 727 | ff, 2.5 V, 27 C, 1.11 uA |
| xcore.xamp.xmnpb | analog | 470 | ss, 2.5 V, 105 C, 0.55 uA |
| xcore.xamp.xmppb | analog | 796 | ff, 2.5 V, 105 C, 0.671 uA |
| xcore.xamp.xmpt | analog | 683 | ss, 2.5 V, -40 C, 1.27 uA |
| xcore.xamp.xmpinp | analog | 62 | ff, 3.6 V, 105 C, 1.32 uA |
| xcore.xamp.xmpinn | analog | 60 | ff, 3.6 V, 105 C, 1.32 uA |
| xcore.xamp.xmnf1 | analog | 84 | ss, 2.5 V, -40 C, 1.08 uA |
| xcore.xamp.xmnf2 | analog | 85 | ss, 2.5 V, -40 C, 1.08 uA |
| xcore.xamp.xmnc1 | analog | 110 | ss, 2.5 V, 105 C, 0.672 uA |
| xcore.xamp.xmnc2 | analog | 623 | ss, 2.5 V, 105 C, 0.672 uA |
| xcore.xamp.xmpl2 | analog | 457 | ff, 3.6 V, 105 C, 0.825 uA |
| xcore.xamp.xmpr2 | analog | 120 | ff, 3.6 V, 105 C, 0.825 uA |
| xcore.xamp.xmpl1 | analog | 69 | ss, 2.5 V, -40 C, 0.442 uA |
| xcore.xamp.xmpr1 | analog | 69 | ss, 2.5 V, -40 C, 0.442 uA |
| xcore.xamp.xmout | analog | 1053 | ss, 2.5 V, 105 C, 18.3 uA |
| xstart: 40 devices | start-up logic | not judged | - |
| xptat.xmpa1 | analog | 161 | ss, 2.5 V, -40 C, 0.355 uA |
| xptat.xmpa2 | analog | 387 | ss, 2.5 V, -40 C, 0.355 uA |
| xptat.xmna | analog | 509 | ff, 2.5 V, 105 C, 0.706 uA |
| xptat.xmpb1 | analog | 161 | ss, 2.5 V, -40 C, 0.355 uA |
| xptat.xmpb2 | analog | 226 | ff, 3.6 V, 105 C, 0.708 uA |
| xptat.xmnb | analog | 581 | ss, 2.5 V, -40 C, 0.355 uA |
| xptat.xmpc1 | analog | 162 | ss, 2.5 V, -40 C, 0.355 uA |
| xptat.xmpc2 | analog | 943 | ss, 2.5 V, 105 C, 0.577 uA |
| xptat.xmnc1 | analog | 431 | ff, 2.5 V, 105 C, 0.706 uA |
| xptat.xmnc2 | analog | 897 | ss, 2.5 V, 105 C, 0.579 uA |
| xptat.xmpc3 | analog | 805 | ff, 2.5 V, 105 C, 0.709 uA |
| xptat: xmps1, xmns1, xmns2, xmns3, xmns4 | start-up logic | not judged | - |
| xptat.xmpo1 | analog | 162 | ss, 2.5 V, -40 C, 1.39 uA |
| xptat.xmpo2 | analog | 949 | ss, 2.5 V, 105 C, 2.28 uA |
| xptat.xmpo3 | analog | 443 | ss, 2.5 V, 105 C, 1.15 uA |
| xptat.xmpo5 | analog | 162 | ss, 2.5 V, -40 C, 0.701 uA |
| xptat.xmpo6 | analog | 944 | ss, 2.5 V, 105 C, 1.15 uA |
| xptat.xmpo7 | analog | 162 | ss, 2.5 V, -40 C, 0.701 uA |
| xptat.xmpo8 | analog | 1004 | ff, 2.5 V, 105 C, 1.4 uA |
| xiref.xmnb1 | analog | 430 | ff, 2.5 V, 105 C, 1.4 uA |
| xiref.xmnb2 | analog | 251 | ss, 2.5 V, -40 C, 0.347 uA |
| xiref.xmnb3 | analog | 900 | ss, 2.5 V, 105 C, 0.575 uA |
| xiref.xmpb1 | analog | 804 | ff, 2.5 V, 105 C, 0.704 uA |
| xiref.xmni1 | analog | 885 | ss, 2.5 V, 105 C, 0.285 uA |
| xiref.xmni2 | analog | 748 | ss, 2.5 V, 105 C, 0.285 uA |
| xiref.xmpl1 | analog | 616 | ff, 2.5 V, 105 C, 0.349 uA |
| xiref.xmpl2 | analog | 756 | ff, 3.6 V, 105 C, 0.351 uA |
| xiref.xmpr1 | analog | 92 | ss, 2.5 V, -40 C, 2.06 uA |
| xiref.xmpr2 | analog | 434 | ff, 2.5 V, 105 C, 2.44 uA |
| xiref.xmps1 | analog | 92 | ss, 2.5 V, -40 C, 2.06 uA |
| xiref.xmps2 | analog | 492 | ss, 2.5 V, 105 C, 2.02 uA |
| xiref.xmpq1 | analog | 92 | ss, 2.5 V, -40 C, 0.526 uA |
| xiref.xmpq2 | analog | 878 | ss, 2.5 V, 105 C, 0.51 uA |
| xsub.xmnr1 | analog | 275 | ff, 3.6 V, 105 C, 2.44 uA |
| xsub.xmnr2 | analog | 70 | ff, 2.5 V, 105 C, 2.44 uA |
| xsub.xmnr3 | analog, above the breakpoint | 78 | ff, 2.5 V, 105 C, 2.44 uA |
| xsub.xmnr4 | analog, above the breakpoint | 69 | ff, 2.5 V, 105 C, 2.44 uA |
| xsub.xmnz2 | analog, above the breakpoint | 433 | ff, 2.5 V, 105 C, 0.348 uA |
| xsub.xmnz3 | analog, above the breakpoint | 1154 | ss, 2.5 V, 105 C, 0.265 uA |
| xsquare.xmnq0 | analog | 458 | ff, 2.5 V, 105 C, 0.617 uA |
| xsquare.xmnq1 | analog | 1168 | ss, 2.5 V, -40 C, 0.106 uA |
| xsquare.xmpq0 | analog | 655 | ff, 2.5 V, 105 C, 0.124 uA |
| xsquare.xmpq1 | analog | 233 | ss, 2.5 V, -40 C, 0.105 uA |
| xsquare.xmpq2 | analog, above the breakpoint | 486 | ff, 2.5 V, 105 C, 0.257 uA |
| xsquare.xmpq3 | analog | 987 | ss, 2.5 V, 105 C, 0.102 uA |
| xsquare.xmnq4 | analog | 622 | ff, 2.5 V, 105 C, 0.124 uA |
| xsquare.xmpl0 | analog | 460 | ff, 2.5 V, 27 C, 0.00207 uA |
| xsquare.xmpl1 | analog | 1168 | ss, 2.5 V, 105 C, 0.267 uA |
| xsquare.xmpl2 | analog | 140 | ss, 2.5 V, -40 C, 0.00148 uA |
| xsquare.xm1 | analog | 459 | ff, 2.5 V, 105 C, 0.124 uA |
| xsquare.xm2 | analog | 653 | ff, 2.5 V, 105 C, 0.124 uA |
| xsquare.xm3 | analog | 1370 | ss, 2.5 V, 105 C, 0.0101 uA |
| xsquare.xm4 | analog | 542 | ff, 2.5 V, 27 C, 0.128 uA |
| xsquare.xm5 | analog | 171 | ff, 3.6 V, 105 C, 0.744 uA |
| xsquare.xm6 | analog | 618 | ss, 2.5 V, 105 C, 0.554 uA |
| xsquare.xmpo0 | analog, above the breakpoint | 572 | ff, 2.5 V, 105 C, 0.112 uA |
| xsquare.xmpo1 | analog, above the breakpoint | 1502 | ss, 2.5 V, 105 C, 0.0909 uA |
| xsquare.xmno0 | analog, above the breakpoint | 465 | ff, 2.5 V, 105 C, 0.135 uA |
| xsquare.xmno1 | analog, above the breakpoint | 158 | ff, 3.6 V, 105 C, 0.145 uA |
| xsquare.xmno2 | analog, above the breakpoint | 220 | ff, 2.5 V, 105 C, 0.131 uA |
| xsquare: xmng1, xmng2 | switch (output gate) | not judged | - |
| xsquare.xmnk1 | analog, drain end of a long stack | 1086 | ss, 2.5 V, 105 C, 0.00196 uA |
| xsquare: xmnk2, xmnk3, xmnk5, xmnk6, xmpk1, xmpk2 | lower part of a series stack | not judged | - |
| xsquare.xmnk4 | analog, above the breakpoint, drain end of a long stack | 440 | ff, 2.5 V, 105 C, 0.00234 uA |
| xsquare.xmpk3 | analog, drain end of a long stack | 727 | ss, 2.5 V, -40 C, 0.00305 uA |
| xsquare: xmnc1, xmnc2 | clamp, off while the output runs | not judged | - |
| xmux: xmnt, xmpt | switch (test multiplexer) | not judged | - |

Operating points that needed more than Newton: ff3v6_27 (operating points reached 1 by gmin stepping); ff2v5_27 (operating points reached 1 by gmin stepping).

## Curvature lift over mismatch

The squarer's output sink is saturated at every corner now, so comp_lift follows the chain's own gain. You get the figures below from the comp bench with 20 mismatch samples at tt (`signoff sim signoff/arkgap.toml comp --corner tt --samples 20 -j 2`), run at commit 41f7e94 on the schematic netlists with the drawn core extracted. The corners, run on the same circuit, give 1.685 mV at slow_cold, 2.071 mV at tt and 2.302 mV at fast_hot, against the window of 1.5 to 2.5 mV.

| Figure | Mean | Sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|
| lift_105_mv (comp_lift) | 2.303 | 0.720 | 1.107 | 3.294 | mV |
| breakpoint_c | 59.46 | 4.87 | 52.28 | 69.24 | C |
| icomp_105_na | 129.5 | 40.5 | 62.2 | 185.4 | nA |

14 of the 20 samples fall outside 1.5 to 2.5 mV. The lift follows the breakpoint: the five samples with the highest breakpoint (63.6 to 69.2 C) give the five lowest lifts (1.11 to 1.38 mV), and the four lowest breakpoints (52.3 to 54.2 C) give 2.91 to 3.29 mV. The breakpoint is set by 4 I_PTAT against I_REF, so the spread comes from ptat_gen's current (2.34% sigma; Design failures, section PTAT current spread) and the comp_sub mirrors, not from the squarer. Squaring lifts the mean above the typical corner's 2.07 mV.

A sample takes 122 CPU-s on average (99 to 169; sample 10 needed gmin stepping once, 169 CPU-s), so 20 samples take about 41 CPU-minutes, or about 5 minutes of the CI's 8 cores.
