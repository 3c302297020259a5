* made-up latch for the netlist readers of the hlo model
.subckt hlo_tff m m_n VDD VSS
X1 VDD m VSS rppd l=12u w=0.5u b=0
X2 m_n VDD VSS rppd l=12u w=0.5u b=0
X3 mr s m VSS sg13_lv_nmos w=10u l=0.13u ng=2
X4 m_n s_n mr VSS sg13_lv_nmos w=10u l=0.13u
Cw1 m m_n 10f
Cw2 m VSS 2e-15
Cw3 s m 1.5f
Cw4 m_n VSS 4f
Cw5 m m 1f
.ends hlo_tff
