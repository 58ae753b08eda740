* the drain of XN0 is left out
.subckt sg13g2_inv_1 Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
