* dco_cbuf: buffered copy of ring node ph0 (ckd) for the divider and the retiming flop, about
* 2 fF of TSPC clock inputs. Ports: in out vreg vdd vss. Two inverters, so ckd is in phase with ph0.
* The first stage runs on the DCO's regulated supply vreg with the ring; the second, on vdd, restores
* the level for the divider and the retiming flop (design review M4: their TSPC clock pmos must turn
* fully off, which a vreg-high clock does not do).
.subckt dco_cbuf in out vreg vdd vss
* first stage RVT 2/2: about the same small load on the ring as the output buffer's first stage (2/2 fins,
* its nmos SLVT); every ring node carries one of each, so the three loads stay equal
Np1 n1 in vreg vreg pmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nn1 n1 in vss vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* second stage RVT 6/6 (fan-out 3), on vdd: sharp edges into 2 fF, and the level restore: n1 high
* is vreg, 51-109 mV under vdd (ss-ff), below the RVT pmos's threshold, so the pmos turns off
Np2 out n1 vdd vdd pmos_rvt l=21n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Nn2 out n1 vss vss nmos_rvt l=21n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Cw1 n1 vss {cwire*cscale}
Cw2 out vss {cwire*cscale}
.ends dco_cbuf
