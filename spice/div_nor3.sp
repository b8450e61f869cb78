* div_nor3: static NOR3 of DIV's counter logic (a leaf). Ports: a b c y vdd vss
* Only in the borrow of counter bit 3 (two ck periods to settle): 1 fin each.
.subckt div_nor3 a b c y vdd vss
Nmpa p1 a vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmpb p2 b p1 vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmpc y c p2 vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmna y a vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmnb y b vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmnc y c vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Cw1 y vss {cwire*cscale}
Cw2 p1 vss {cwire*cscale}
Cw3 p2 vss {cwire*cscale}
.ends div_nor3
