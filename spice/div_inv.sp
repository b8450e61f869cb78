* div_inv: static inverter of DIV's counter logic (a leaf). Ports: a y vdd vss
* 1 fin each: the counter steps at most every two ck periods (333 ps at 6 GHz) and its
* nets are short; the smallest device keeps power and the q1 clock load low.
.subckt div_inv a y vdd vss
Nmp y a vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn y a vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Cw1 y vss {cwire*cscale}
.ends div_inv
