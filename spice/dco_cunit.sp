* dco_cunit: one unit of the DCO's binary coarse bank (bit k is 2^k of these, each with its
* own switch and net, design review R5). Ports: a (ring node) sw (code bit) vss.
* sw high connects the unit capacitor: more load, lower frequency.
.subckt dco_cunit a sw vss
* switch at the ring node (top plate): off, the node sees only its drain (22 aF). SLVT 2 fins
* pass 0.98 of a 1 fF unit at 4 GHz (dco_loads.csv), so the unit weighs nearly the same at every
* frequency; a 1-fin LVT switch (0.69) let the fine range fall from 2.4 units at 8.6 GHz to 0.7
* below 2.5 GHz (docs/dco.md, failure 3)
Ns a sw x vss nmos_slvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* unit capacitor 1.0 fF: with the ring 5/4 as wide as its vreg cut it sets the range's two ends
* together, band 63 fine 63 at ff 2.22 GHz (row range_low at most 2.5) and band 0 at ss with doubled
* wires 6.31 GHz (range_high at least 5.0), and the fine bank's 63 cells span 2.06 / 1.74 units at
* tt / ss with doubled wires (band 10; run RS-2, docs/failures.md 86). The first cut's 0.77 fF
* (tools/dco_size) with the 4/3 ring on vreg gave 2.05 and 5.23 GHz
Cu x vss {1.0f*cscale}
Cw x vss {cwire*cscale}
.ends dco_cunit
