* dco_cunit: one unit of the DCO's binary coarse bank (bit k is 2^k of these, each with its
* own switch and net, design review R5). Ports: a (ring node) sw (code bit) vss.
* sw high connects the unit capacitor: more load, lower frequency.
.subckt dco_cunit a sw vss
* switch at the ring node (top plate): off, the node sees only its drain (22 aF). SLVT 2 fins
* pass 0.98 of a 1 fF unit at 4 GHz (dco_loads.csv), so the unit weighs nearly the same at every
* frequency; a 1-fin LVT switch (0.69) let the fine range fall from 2.4 units at 8.6 GHz to 0.7
* below 2.5 GHz (docs/dco.md, failure 3)
Ns a sw x vss nmos_slvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* unit capacitor 0.77 fF: the fine bank's 63 cells span 1.8 units (tools/dco_size with the
* measured correction, benches/tables/dco_calib.csv); measured 1.80 near 5 GHz at tt
Cu x vss {0.77f*cscale}
Cw x vss {cwire*cscale}
.ends dco_cunit
