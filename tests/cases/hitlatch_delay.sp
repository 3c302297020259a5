* dh_hitlatch HIT to P delay, checked by ngspice's own measure
.lib cornerMOSlv.lib mos_tt
.include NETLIST
.temp 25
vdd VDD 0 1.2
vss VSS 0 0
vclr CLR 0 pwl(0 0 0.275n 0 0.325n 1.2 1.275n 1.2 1.325n 0)
vhit HIT 0 pwl(0 0 2.6195n 0 2.7805n 1.2)
cload P 0 23.4f
xdut HIT CLR P VDD VSS dh_hitlatch
.tran 5p 6n
.meas tran tphl_check trig v(hit) val=0.6 rise=1 targ v(p) val=0.6 rise=1
.end
