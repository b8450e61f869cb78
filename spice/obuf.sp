* obuf: Lomvar output buffer (a leaf). Ring node ph0 in, 20 fF clock load out.
* Ports: in out vdd vss
*
* Four RVT inverters, non-inverting overall. Gate cap is about 0.055 fF per fin
* (measured at tt with Miller), so 20 fF is about 360 fin-loads; from the 4 fins of
* the fixed first stage that is an effort of about 90, four stages at about 3 each,
* which keeps every internal edge near 10 ps and the output edge sharp.
* pmos and nmos are about equal per fin on this kit (2/2 inverter: tpLH 6.8 ps, tpHL
* 6.3 ps at tt, FO1), so the stages are sized p = n but for stage 2, whose one extra
* nmos fin centres the duty (a fixed size, measured in docs/obuf.md; no run-time trim).
* Mismatch: each device carries delvtrand from sigvt1/sqrt(nfin); the large later
* stages keep their share of the duty spread small, the first stage (fixed) dominates.
.subckt obuf in out vdd vss
* stage 1: fixed by the plan (the DCO's other ring nodes carry equal dummies)
Nmp1 n1 in vdd vdd pmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nmn1 n1 in vss vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* stage 2: effort 3 from stage 1; sharpens the 30-40 ps ring edge to about 10 ps.
* nmos 7 fins against pmos 6: the fixed first stage switches below vdd/2 and made the
* output's high phase about 1 ps long (duty 50.5 % at 5 GHz with 6/6); the stronger
* pull-down of n2 takes it back (nominal 5 GHz duty 50.0 tt, 49.8 ss, 50.1 ff)
Nmp2 n2 n1 vdd vdd pmos_rvt l=21n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Nmn2 n2 n1 vss vss nmos_rvt l=21n nfin=7 delvtrand={mm*sigvt1/sqrt(7)*agauss(0,1,1)}
* stage 3: effort 3
Nmp3 n3 n2 vdd vdd pmos_rvt l=21n nfin=18 delvtrand={mm*sigvt1/sqrt(18)*agauss(0,1,1)}
Nmn3 n3 n2 vss vss nmos_rvt l=21n nfin=18 delvtrand={mm*sigvt1/sqrt(18)*agauss(0,1,1)}
* stage 4: drives 20 fF plus wire; 54 fins each side give about 10 ps edges
Nmp4 out n3 vdd vdd pmos_rvt l=21n nfin=54 delvtrand={mm*sigvt1/sqrt(54)*agauss(0,1,1)}
Nmn4 out n3 vss vss nmos_rvt l=21n nfin=54 delvtrand={mm*sigvt1/sqrt(54)*agauss(0,1,1)}
* wire load on every net the leaf drives
Cw1 n1 vss {cwire*cscale}
Cw2 n2 vss {cwire*cscale}
Cw3 n3 vss {cwire*cscale}
Cwo out vss {cwire*cscale}
.ends obuf
