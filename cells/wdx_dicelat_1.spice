* wdx_dicelat_1: DICE latch, transparent while GATE is high
.subckt wdx_dicelat_1 D GATE Q VDD VSS

* data buffer. d_buf is driven from d_n, which no write gate loads, because
* d_b is held back by the core while a 0 is written.
XN0 d_b D VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XP0 d_b D VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN3 d_n D VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XP3 d_n D VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN1 d_buf d_n VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XP1 d_buf d_n VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* enable inverter
XN2 gate_b GATE VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XP2 gate_b GATE VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* DICE core, ring va -> va_b -> vb -> vb_b
XN10 va va_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP10 va vb_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN11 va_b vb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP11 va_b va VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN12 vb vb_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP12 vb va_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN13 vb_b va VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP13 vb_b vb VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* write transmission gates
XN20 va GATE d_buf VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP20 va gate_b d_buf VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN21 va_b GATE d_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP21 va_b gate_b d_b VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN22 vb GATE d_buf VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP22 vb gate_b d_buf VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN23 vb_b GATE d_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP23 vb_b gate_b d_b VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* output
XN30 Q va_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP30 Q va_b VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
.ends
