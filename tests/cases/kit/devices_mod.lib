* Small kit, nominal library
.subckt nmos d g s b
+ w=1u l=1u mm_ok=1
N1 d g s b nmodel
.ends nmos

.subckt rpoly 1 2 bn
.param w=1u l=1u mm_ok=1
NR1 1 bn 2 rmodel
+sw_mman=0
+nsmm_rsh=1
.ends rpoly
