* div_out: the divider's output flop on ck (a leaf). Ports: t q2 ck div vdd vss
*   div <= q2d ? t : div      (q2d: q2 through two inverters)
* t (terminal count, free of hold) is steady for the whole last prescaler cycle; q2 is
* high only in the prescaler state (0,1), so the flop takes t at the one ck edge that
* ends the last cycle, never earlier, whatever the counter's delay: div rises on a fixed
* ck edge. The next edge (state (1,0), q2 low) keeps div high; the edge after that
* (q2 high, t now low) drops it: div is high exactly two ck periods.
* q2 reaches the flop through two inverters (qd) and a third (qdb) so that the prescaler's
* own change after an edge (q2 moves one TSPC stage after ck) reaches this flop's first
* stage about four stages after ck, well after its stage 2 has resolved: hold margin.
* Rising div is the loop's feedback edge: with the flop's output divb falling through
* the stage-3 nmos stack (ck foot, 2 fins) and one inverter, div follows ck by two
* stages. The output inverter (3 fins) drives the TDC stop input and the logic.
* Clock load: 1 + 1 + 2 + 2 fins (the whole divider: 0.57 fF at tt, see div.sp).
.subckt div_out t q2 ck div vdd vss
* qualifier delay: q2 -> qn -> qd -> qdb (1 fin each)
Nmpd1 qn q2 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmnd1 qn q2 vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmpd2 qd qn vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmnd2 qd qn vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmpd3 qdb qd vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmnd3 qdb qd vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* stage 1: x = AOI22(t, qd, div, qdb) = !(qd ? t : div), pull-up gated by ck; the
* clock pmos next to x (no charge sharing onto x while ck is high)
Nmpc x ck xp vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmp1 xm t vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmp2 xm qd vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmp3 xp div xm vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmp4 xp qdb xm vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn1 x t xa vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn2 xa qd vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn3 x div xb vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn4 xb qdb vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* stage 2 (foot 2 fins: y must fall well inside the hold margin)
Nmp5 y ck vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn5 y x ya vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nmn6 ya ck vss vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* stage 3: divb; its fall (div's rise) is the feedback edge: 2-fin nmos stack, the clock
* nmos next to divb (no charge sharing when y precharges)
Nmp6 divb y vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn7 divb ck qa vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nmn8 qa y vss vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* output inverter
Nmpo div divb vdd vdd pmos_rvt l=21n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Nmno div divb vss vss nmos_rvt l=21n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Cw1 qn vss {cwire*cscale}
Cw2 qd vss {cwire*cscale}
Cw3 qdb vss {cwire*cscale}
Cw4 xp vss {cwire*cscale}
Cw5 xm vss {cwire*cscale}
Cw6 x vss {cwire*cscale}
Cw7 xa vss {cwire*cscale}
Cw8 xb vss {cwire*cscale}
Cw9 y vss {cwire*cscale}
Cw10 ya vss {cwire*cscale}
Cw11 divb vss {cwire*cscale}
Cw12 qa vss {cwire*cscale}
Cw13 div vss {cwire*cscale}
.ends div_out
