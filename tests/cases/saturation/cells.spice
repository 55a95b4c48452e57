.subckt gilbert out bias vss
Nq1 drain bias vss vss nmos_lvt l=20n nfin=2 nf=1
Rd out drain 2k
.ends gilbert
.subckt sumnode out bias vdd
NL1 drain bias vdd vdd pmos_lvt l=20n nfin=2 nf=1
Rd drain out 2k
.ends sumnode
