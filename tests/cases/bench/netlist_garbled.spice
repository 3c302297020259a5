* hlo_tff with its port list cut off after Q
.subckt hlo_tff CK CK_N Q
XMR1 m s mr VSS sg13_lv_nmos w=10u l=0.13u ng=1
.ends hlo_tff
