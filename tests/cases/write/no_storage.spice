* the duplexed latch with its storage labels lost in extraction
.subckt wdx_duplat_1 DA DB GATEA GATEB QA QB VDD VSS

* data inverters, two fingers each
XN0 da_b DA VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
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

* DICE core, ring a_12_80# -> a_12_30# -> a_40_80# -> a_40_30#
XN10 a_12_80# a_12_30# VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP10 a_12_80# a_40_30# VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN11 a_12_30# a_40_80# VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP11 a_12_30# a_12_80# VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN12 a_40_80# a_40_30# VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP12 a_40_80# a_12_30# VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN13 a_40_30# a_12_80# VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP13 a_40_30# a_40_80# VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* write transmission gates, DA side into a_12_30#, DB side into a_40_30#, two fingers each
XN20 a_12_30# GATEA da_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN21 a_12_30# GATEA da_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP20 a_12_30# gatea_b da_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP21 a_12_30# gatea_b da_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN22 a_40_30# GATEB db_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN23 a_40_30# GATEB db_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP22 a_40_30# gateb_b db_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP23 a_40_30# gateb_b db_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* read buffers from the nodes that no write path forces
XN30 qa_b a_12_80# VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP30 qa_b a_12_80# VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN31 QA qa_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP31 QA qa_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN32 qb_b a_40_80# VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP32 qb_b a_40_80# VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN33 QB qb_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP33 QB qb_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
