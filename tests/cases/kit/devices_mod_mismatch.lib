* Small kit, mismatch library
.subckt nmos d g s b
+ w=1u l=1u mm_ok=1
N1 d g s b nmodel delvto='agauss(0, 0.01, (mm_ok != 1 ? 0 : 1))'
.ends nmos

.subckt rpoly 1 2 bn
.param w=1u l=1u mm_ok=1
NR1 1 bn 2 rmodel
+sw_mman=1
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
.ends rpoly

.subckt cwire 1 2
.param c=0
C1 1 2 c
.ends cwire
