* the eight storage nets of the flip-flop, as an extraction names them
.subckt wdx_dupdff_1 DA DB CLKA CLKB QA QB VDD VSS
X0 m_va m_va_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 m_va_b m_vb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X2 m_vb m_vb_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X3 m_vb_b m_va VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X4 s_va s_va_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X5 s_va_b s_vb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X6 s_vb s_vb_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X7 s_vb_b s_va VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
