* netlist writer case: two small cells with supplies last
.subckt inv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends inv
.subckt nand2 Y A B
+ VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 Y A n1 VSS sg13_lv_nmos w=1u l=0.13u
XN2 n1 B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends nand2
.subckt fill_1 VDD VSS
.ends fill_1
