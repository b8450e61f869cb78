* div_tspcm: TSPC flop with a 2:1 AOI22 first stage (a leaf), the counter bit of DIV.
* Ports: a1 a2 b1 b2 ck qb vdd vss
*   qb <= !((a1 & a2) | (b1 & b2))   at the rising edge of ck
* With a1 = ld, a2 = p_i, b1 = ldb, b2 = dec_i it loads !p_i or !(c-1)_i: the flop
* stores the complement of the counter bit.
* Clocked by the prescaler output q1 (<= 3 GHz at a 6 GHz ck): q1 is low for one or two
* ck periods, so the 3-high pmos pull-up of x has >= 167 ps at 6 GHz. All devices 1 fin
* (smallest): the counter has two ck periods per step and its clock is q1's buffer, not ck.
.subckt div_tspcm a1 a2 b1 b2 ck qb vdd vss
* stage 1: x = AOI22, pull-up gated by ck. The clock pmos sits next to x, so while ck
* is high the logic's inner pmos nodes cannot share charge onto x (failure note 2).
Nmpc x ck xp vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmp1 xm a1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmp2 xm a2 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmp3 xp b1 xm vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmp4 xp b2 xm vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn1 x a1 xa vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn2 xa a2 vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn3 x b1 xb vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn4 xb b2 vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* stage 2: y precharged while ck is low, pulled low at the edge if x = 1
Nmp5 y ck vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn5 y x ya vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn6 ya ck vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* stage 3: qb = !y while ck is high, held while ck is low. The clock nmos sits next to
* qb, so a held-high qb does not share charge with the stack node when y precharges.
Nmp6 qb y vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn7 qb ck qa vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn8 qa y vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Cw1 xp vss {cwire*cscale}
Cw2 xm vss {cwire*cscale}
Cw3 x vss {cwire*cscale}
Cw4 xa vss {cwire*cscale}
Cw5 xb vss {cwire*cscale}
Cw6 y vss {cwire*cscale}
Cw7 ya vss {cwire*cscale}
Cw8 qb vss {cwire*cscale}
Cw9 qa vss {cwire*cscale}
.ends div_tspcm
