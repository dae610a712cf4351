* a device kind that the strike bench does not rename
.subckt wdx_dicelat_1 D GATE Q VDD VSS
X0 VDD va_b vb VDD sg13_lv_pmos w=0.6u l=0.13u
B1 va 0 v=1
.ends
