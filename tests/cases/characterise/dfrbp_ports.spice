* the port line and storage nets of the extracted sg13g2_dfrbp_1, with one device on each storage net
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
X12 net4 net6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X25 net4 clkpos net5 VSS sg13_lv_nmos w=0.74u l=0.13u
X3 net2 net5 net11 VSS sg13_lv_nmos w=0.42u l=0.13u
.ends sg13g2_dfrbp_1
