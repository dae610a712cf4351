* the four storage nets of the latch, as an extraction names them
.subckt wdx_dicelat_1 D GATE Q VDD VSS
X0 va va_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 va_b vb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X2 vb vb_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X3 vb_b va VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
