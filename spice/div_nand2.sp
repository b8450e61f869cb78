* div_nand2: static NAND2 of DIV's counter logic (a leaf). Ports: a b y vdd vss
* 1 fin each (see div_inv); the nmos pair in series is the slow side, still < 15 ps at tt.
.subckt div_nand2 a b y vdd vss
Nmpa y a vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmpb y b vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmna y a n1 vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmnb n1 b vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Cw1 y vss {cwire*cscale}
Cw2 n1 vss {cwire*cscale}
.ends div_nand2
