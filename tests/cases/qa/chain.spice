* qa_chain: four inverters in a chain, a -> va -> va_b -> vb -> vb_b
.subckt qa_chain a VDD VSS
XN0 va a VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP0 va a VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 va_b va VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP1 va_b va VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN2 vb va_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP2 vb va_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN3 vb_b vb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP3 vb_b vb VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
.ends
