* dco_fcell: one cell of the DCO's 63-cell thermometer fine bank: switched FinFET loads, no
* ideal capacitor (so it does not follow cscale). Ports: a (ring node) f (code bit) vdd vss.
* Both gates sit on the ring node; source and drain are the code bit. f high inverts the pmos
* over most of the swing (+53 aF at tt) and keeps the nmos from inverting (-21 aF): net 31.6 aF
* at tt, 30.0 at ss, 37.0 at ff (dco_loads.csv). The nmos cancels part of the pmos's corner
* spread: a lone pmos keeps 0.78 of its fine range (in coarse units) at ss; this pair keeps
* 0.85 by the tables, and the bench measured 1.73 units at ss against 1.80 at tt.
.subckt dco_fcell a f vdd vss
* pmos RVT 2 fins: the step (RVT: the least spread of the pmos flavours)
Nvp f a f vdd pmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* nmos LVT 1 fin: the corner compensation (its step shrinks at ss and grows at ff)
Nvn f a f vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
.ends dco_fcell
