* device lines split over continuations, with a resistor and a capacitor
.subckt cut A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos
+ w=1u l=0.13u
X1 Y A VSS VSS
+ sg13_lv_nmos w=0.74u l=0.13u
R1 Y Y_2 12.5
C1 Y_2 VSS 1.5f
.ends
