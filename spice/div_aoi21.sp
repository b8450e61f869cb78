* div_aoi21: static AOI21 of DIV (a leaf), y = !((a & b) | c). Ports: a b c y vdd vss
* Used in the hold latch (F); 1 fin each.
.subckt div_aoi21 a b c y vdd vss
Nmpa p1 a vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmpb p1 b vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmpc y c p1 vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmna y a n1 vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmnb n1 b vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmnc y c vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Cw1 y vss {cwire*cscale}
Cw2 p1 vss {cwire*cscale}
Cw3 n1 vss {cwire*cscale}
.ends div_aoi21
