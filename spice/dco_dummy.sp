* dco_dummy: dummy load on ring nodes ph1 and ph2, equal to the output buffer's first stage
* on ph0: the same devices (pmos RVT 8 fins, nmos SLVT 8 fins, the skewed stage that centres
* the output duty, spice/obuf.sp), so the three ring nodes carry equal loads; the benches that
* load ph0 with the buffer's first stage alone (dco.sp, model_dco.sp, ring_noise.sp, ldo.sp)
* place this cell. Ports: in vreg vss: on the DCO's regulated supply, as the output buffer's
* first stage is (design review M4).
.subckt dco_dummy in vreg vss
Np1 o in vreg vreg pmos_rvt l=21n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
Nn1 o in vss vss nmos_slvt l=21n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
Cw o vss {cwire*cscale}
* the output buffer's second stage (pmos RVT 12, nmos LVT 25 fins, 0.055 fF a fin), which the real
* first stage drives: the same load on the stage (an unloaded output also stalls ngspice)
Cg o vss {2.04f*cscale}
.ends dco_dummy
