* two leaves and a parent, written for the structure counts
.subckt leafa in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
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
N3 out in s3 vss nmos_lvt l=80n nfin=2 asej=0 adej=1.836e-15 psej=0 pdej=6.8e-08
N4 s3 in vss vss nmos_lvt nfin=2 asej=0 adej=0 psej=0 pdej=0
Cw_in in vss '0.15f*cscale'
Cw_out out vss '1f*cscale'
Cw_vdd vdd vss '0.15f*cscale'
Cw_s3 s3 vss '0.15f*cscale'
.ends leafb

.subckt top in out vdd vss
xa in mid vdd vss leafa
xb mid out vdd vss leafb
xc mid out vdd vss leafb
.ends top
