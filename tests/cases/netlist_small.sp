* two leaves and a parent, written for the structure counts
.subckt leafa in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=2
N2 out in vdd vdd pmos_lvt l=20n nfin=2
r1 out mid '100*rscale'
c1 mid vss '5f*cscale'
Cw_in in vss '0.15f*cscale'
Cw_out out vss '1f*cscale'
Cw_vdd vdd vss '0.15f*cscale'
.ends leafa

.subckt leafb in out vdd vss
r1 in out 100
c1 out vss 5f
e1 out vss in vss 1
Cw_in in vss '0.15f*cscale'
Cw_out out vss '1f*cscale'
Cw_vdd vdd vss '0.15f*cscale'
.ends leafb

.subckt top in out vdd vss
xa in mid vdd vss leafa
xb mid out vdd vss leafb
xc mid out vdd vss leafb
.ends top
