* a latch whose storage labels were lost in extraction
.subckt wdx_dicelat_1 D GATE Q VDD VSS
X0 q a_10_20# VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X1 q a_10_20# VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 a_10_20# D VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 a_10_20# D VSS VSS sg13_lv_nmos w=0.7u l=0.13u
.ends
