* qa_chain_two: two chains of four inverters, a -> m_va -> m_va_b -> m_vb -> m_vb_b and b -> s_va ... -> s_vb_b
.subckt qa_chain_two a b VDD VSS
XN0 m_va a VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP0 m_va a VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 m_va_b m_va VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP1 m_va_b m_va VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN2 m_vb m_va_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP2 m_vb m_va_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN3 m_vb_b m_vb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP3 m_vb_b m_vb VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN4 s_va b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP4 s_va b VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN5 s_va_b s_va VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP5 s_va_b s_va VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN6 s_vb s_va_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP6 s_vb s_va_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN7 s_vb_b s_vb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP7 s_vb_b s_vb VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
.ends
