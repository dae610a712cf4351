* wdx_dupdff_1 with the slave's storage labels lost in extraction
.subckt wdx_dupdff_1 DA DB CLKA CLKB QA QB VDD VSS

* data inverters, two fingers each
XN0 da_b DA VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN1 da_b DA VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP0 da_b DA VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP1 da_b DA VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN2 db_b DB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN3 db_b DB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP2 db_b DB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP3 db_b DB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* each clock's own pair of inverters
XN4 clka_b CLKA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP4 clka_b CLKA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN5 clka_bb clka_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP5 clka_bb clka_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN6 clkb_b CLKB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP6 clkb_b CLKB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN7 clkb_bb clkb_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP7 clkb_bb clkb_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* master DICE core, ring m_va -> m_va_b -> m_vb -> m_vb_b
XN10 m_va m_va_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP10 m_va m_vb_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN11 m_va_b m_vb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP11 m_va_b m_va VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN12 m_vb m_vb_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP12 m_vb m_va_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN13 m_vb_b m_va VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP13 m_vb_b m_vb VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* master write transmission gates, open while the clock is low, two fingers each
XN20 m_va_b clka_b da_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN21 m_va_b clka_b da_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP20 m_va_b clka_bb da_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP21 m_va_b clka_bb da_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN22 m_vb_b clkb_b db_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN23 m_vb_b clkb_b db_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP22 m_vb_b clkb_bb db_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP23 m_vb_b clkb_bb db_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* master read inverters from the nodes that no master write path forces, two fingers each
XN30 ma_b m_va VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN31 ma_b m_va VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP30 ma_b m_va VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP31 ma_b m_va VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN32 mb_b m_vb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN33 mb_b m_vb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP32 mb_b m_vb VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP33 mb_b m_vb VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* slave write transmission gates, open while the clock is high, two fingers each
XN40 a_52_30# clka_bb ma_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN41 a_52_30# clka_bb ma_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP40 a_52_30# clka_b ma_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP41 a_52_30# clka_b ma_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN42 a_88_30# clkb_bb mb_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN43 a_88_30# clkb_bb mb_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP42 a_88_30# clkb_b mb_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP43 a_88_30# clkb_b mb_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* slave DICE core, ring a_52_80# -> a_52_30# -> a_88_80# -> a_88_30#
XN50 a_52_80# a_52_30# VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP50 a_52_80# a_88_30# VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN51 a_52_30# a_88_80# VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP51 a_52_30# a_52_80# VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN52 a_88_80# a_88_30# VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP52 a_88_80# a_52_30# VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN53 a_88_30# a_52_80# VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP53 a_88_30# a_88_80# VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* output buffers from the slave nodes that no slave write path forces
XN60 qa_b a_52_80# VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP60 qa_b a_52_80# VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN61 QA qa_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP61 QA qa_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN62 qb_b a_88_80# VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP62 qb_b a_88_80# VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN63 QB qb_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP63 QB qb_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
