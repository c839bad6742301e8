v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shifter: one bit from VDDD (1.2 V) to VDDA, default while VDDD is low} 0 -400 0 0 0.4 0.4 {}
T {force is the drain of the default pull-down: tie it to out (default 0) or to outb (default 1)} 0 -350 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -250 0 0 {name=p2 lab=vddd}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -150 0 0 {name=p4 lab=in}
C {opin.sym} -400 -100 0 0 {name=p5 lab=out}
C {opin.sym} -400 -50 0 0 {name=p6 lab=outb}
C {iopin.sym} -400 0 0 0 {name=p7 lab=force}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vddd}
T {input inverter on VDDD: minimum logic sizes} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l5 lab=inb}
C {lab_pin.sym} -20 400 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 430 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l9 lab=outb}
C {lab_pin.sym} 280 400 0 0 {name=l10 lab=in}
C {lab_pin.sym} 320 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l12 lab=vss}
T {latch pull-downs: wide, gate only at VDDD level, must beat the long PMOS at ss/sf -40 C} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l13 lab=out}
C {lab_pin.sym} 580 400 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 620 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=out}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=outb}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vdda}
T {cross-coupled pull-ups: long and narrow so the VDDD-level NMOS and the default pull-down win} 340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=outb}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=out}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M7 l=200u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=vddd}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=vddd_low}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vdda}
T {detector pull-up: very long, gate on VDDD so it weakens once VDDD is up: 6 to 110 nA} 940 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=M8 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l29 lab=vddd_low}
C {lab_pin.sym} 880 400 0 0 {name=l30 lab=vddd}
C {lab_pin.sym} 920 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l32 lab=vss}
T {detector NMOS: length sets the trip, 0.56 to 0.88 V of VDDD over corners} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=vddd_low}
C {lab_pin.sym} 1220 30 0 0 {name=l35 lab=vddd_ok}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=vdda}
T {detector buffer, two inverters: small, they see only the gate of M13} 1240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l37 lab=vddd_ok}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=vddd_low}
C {lab_pin.sym} 1220 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l42 lab=vddd_ok}
C {lab_pin.sym} 1520 30 0 0 {name=l43 lab=force_on}
C {lab_pin.sym} 1520 0 0 0 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l45 lab=force_on}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=vddd_ok}
C {lab_pin.sym} 1520 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l49 lab=force}
C {lab_pin.sym} 1780 400 0 0 {name=l50 lab=force_on}
C {lab_pin.sym} 1820 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l52 lab=vss}
T {default pull-down: gate at full VDDA, beats a latch PMOS by far} 1840 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l53 lab=inb}
C {lab_pin.sym} 0 830 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l55 lab=out}
C {lab_pin.sym} 300 830 0 0 {name=l56 lab=vss}
T {wire loads: out and outb leave the cell, 5 fF each} 300 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l57 lab=outb}
C {lab_pin.sym} 600 830 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l59 lab=vddd_low}
C {lab_pin.sym} 900 830 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l61 lab=vddd_ok}
C {lab_pin.sym} 1200 830 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 800 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l63 lab=force_on}
C {lab_pin.sym} 1500 830 0 0 {name=l64 lab=vss}
T {power-up state: without it vddd_low lags the VDDA ramp behind the long pull-up, the default lets go mid-ramp and the latches resolve at random} 0 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C7 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l65 lab=vddd_low}
C {lab_pin.sym} 0 1230 0 0 {name=l66 lab=vdda}
T {150 fF: vddd_low starts at VDDA, default on} 40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=C8 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l67 lab=vddd_ok}
C {lab_pin.sym} 400 1230 0 0 {name=l68 lab=vss}
T {150 fF: vddd_ok starts low} 440 1245 0 0 0.2 0.2 {}
