* dco_drv: the driver of one DCO control bit on the DCO's regulated supply (design review M1).
* Ports: in out vreg vss. in comes from the logic at vdd (0..0.665-0.735 V); out swings 0..vreg,
* so no vdd-level node reaches the banks or the ring: a coarse switch's gate, a fine cell's
* source/drain and the ring's enable all follow vreg, and a step of vdd moves none of their loads.
* Two inverters, so out follows in (a higher code still adds load, design review R1).
.subckt dco_drv in out vreg vss
* first inverter, RVT 1/1 fins: the bit is static between ckr edges, so the smallest size; its
* input high is vdd, above vreg, which keeps the pmos off at every corner (vdd - vreg >= 51 mV)
Np1 n1 in vreg vreg pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nn1 n1 in vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* second inverter, RVT 2/2 fins: holds a fine cell's source/drain against the ring's swing, which
* couples into it through the cell's gate capacitance (about 50 aF against the driver's 2 fins of
* drain), and drives at most coarse bit 5's 32 switch gates (64 fins, about 3.5 fF) within a few
* tens of ps after a ckr edge
Np2 out n1 vreg vreg pmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nn2 out n1 vss vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* local wire load on every net the driver drives
Cw1 n1 vss {cwire*cscale}
Cw2 out vss {cwire*cscale}
.ends dco_drv
