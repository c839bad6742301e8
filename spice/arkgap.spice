* arkgap

* Top level with the loop joined
.subckt arkgap vdda vddd vss vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en
xtop vdda vddd vss vref vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap_split
.ends arkgap

* Top level with the amplifier's output apart from vref
.subckt arkgap_split vdda vddd vss vref vdrive atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en

* Level shifters; force on outb makes trim6 default to 1, so the default code is 64
xls6 vdda vddd vss trim6 t6 t6b t6b level_shifter
xls5 vdda vddd vss trim5 t5 t5b t5 level_shifter
xls4 vdda vddd vss trim4 t4 t4b t4 level_shifter
xls3 vdda vddd vss trim3 t3 t3b t3 level_shifter
xls2 vdda vddd vss trim2 t2 t2b t2 level_shifter
xls1 vdda vddd vss trim1 t1 t1b t1 level_shifter
xls0 vdda vddd vss trim0 t0 t0b t0 level_shifter
xlst vdda vddd vss test_en test testb test level_shifter

* Bandgap core
xcore vdda vss vref vdrive vtop pg iamp t6 t5 t4 t3 t2 t1 t0 t6b t5b t4b t3b t2b t1b t0b bgr_core

* Start-up, with a fast start of the amplifier's bias
xstart vdda vss vref pg su iamp startup

* PTAT and reference currents
xptat vdda vss ip4 iamp iiref ivp ptat_gen
xiref vdda vss vref iiref iref_sub iref_sq iref_gen

* Curvature correction into the core top
xsub vdda vss ip4 iref_sub ipl comp_sub
xsquare vdda vss ipl iref_sq vtop test su comp_square

* Analog test output
xmux vdda vss ivp test testb atest test_mux
.ends arkgap_split
