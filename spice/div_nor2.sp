* div_nor2: static NOR2 of DIV's counter logic (a leaf). Ports: a b y vdd vss
* 1 fin each (see div_inv); pmos and nmos are about equal per fin on this kit, so the
* series pmos pair rises about twice as slowly as the nmos falls: fine off the ck path.
.subckt div_nor2 a b y vdd vss
Nmpa p1 a vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmpb y b p1 vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmna y a vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmnb y b vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Cw1 y vss {cwire*cscale}
Cw2 p1 vss {cwire*cscale}
.ends div_nor2
