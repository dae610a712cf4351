* the duplexed latch with a device model that the kit does not have
.subckt wdx_duplat_1 DA DB GATEA GATEB QA QB VDD VSS

* data inverters, two fingers each
XN0 da_b DA VSS VSS sg13_lv_nmos_missing w=0.42u l=0.13u ng=1 m=1
XN1 da_b DA VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP0 da_b DA VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP1 da_b DA VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN2 db_b DB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN3 db_b DB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP2 db_b DB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP3 db_b DB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* enable inverters
XN4 gatea_b GATEA VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XP4 gatea_b GATEA VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN5 gateb_b GATEB VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XP5 gateb_b GATEB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* DICE core, ring va -> va_b -> vb -> vb_b
XN10 va va_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP10 va vb_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN11 va_b vb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP11 va_b va VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN12 vb vb_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP12 vb va_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN13 vb_b va VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP13 vb_b vb VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* write transmission gates, DA side into va_b, DB side into vb_b, two fingers each
XN20 va_b GATEA da_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN21 va_b GATEA da_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP20 va_b gatea_b da_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP21 va_b gatea_b da_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN22 vb_b GATEB db_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN23 vb_b GATEB db_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP22 vb_b gateb_b db_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP23 vb_b gateb_b db_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* read buffers from the nodes that no write path forces
XN30 qa_b va VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP30 qa_b va VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN31 QA qa_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP31 QA qa_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN32 qb_b vb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP32 qb_b vb VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN33 QB qb_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP33 QB qb_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
