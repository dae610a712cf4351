* a cut-off netlist: the subcircuit never ends
.subckt wdx_dicelat_1 D GATE Q VDD VSS
X0 VDD va_b vb VDD sg13_lv_pmos w=0.6u l=0.13u
X1 gate_b GATE VDD VDD sg13_lv_pmos w=1u l=0.13u
