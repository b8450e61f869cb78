* div_xor2: static XOR2 of DIV's counter decrement (a leaf), y = a ^ b.
* Ports: a b y vdd vss
* Two input inverters and an AOI22: y = !((a & b) | (!a & !b)). 1 fin each.
.subckt div_xor2 a b y vdd vss
Nmpia an a vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmnia an a vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmpib bn b vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmnib bn b vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmp1 pm a vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmp2 pm b vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmp3 y an pm vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmp4 y bn pm vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn1 y a n1 vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn2 n1 b vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn3 y an n2 vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn4 n2 bn vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Cw1 an vss {cwire*cscale}
Cw2 bn vss {cwire*cscale}
Cw3 pm vss {cwire*cscale}
Cw4 y vss {cwire*cscale}
Cw5 n1 vss {cwire*cscale}
Cw6 n2 vss {cwire*cscale}
.ends div_xor2
