* dco_dummy: dummy load on ring nodes ph1 and ph2, equal to the output buffer's first stage
* on ph0: the same devices (pmos RVT 2 fins, nmos SLVT 2 fins, the skewed stage that centres
* the output duty), so the three ring nodes carry equal loads; the benches that load ph0 with the
* buffer's first stage alone (dco.sp, model_dco.sp, ring_noise.sp) place this cell. Ports: in vdd vss.
.subckt dco_dummy in vdd vss
Np1 o in vdd vdd pmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nn1 o in vss vss nmos_slvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Cw o vss {cwire*cscale}
* the output buffer's second stage (RVT 6/8, 0.055 fF a fin), which the real first stage drives:
* the same Miller load on the ring node (an unloaded output also stalls ngspice)
Cg o vss {0.77f*cscale}
.ends dco_dummy
