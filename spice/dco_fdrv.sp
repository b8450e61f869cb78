* dco_fdrv: the driver of one fine-bank bit on the DCO's regulated supply (design review M1).
* Ports: in out vreg vss. One inverter: in comes from the logic at vdd; out (the bit inverted,
* 0..vreg) drives the gates of one dco_fcell, which takes the inverted bit, so no vdd-level node
* reaches the bank. One inverter, not dco_drv's two: each device costs time in every whole-loop
* deck, and the bank has 63 of these.
.subckt dco_fdrv in out vreg vss
* RVT 2/2 fins: holds the cell's gates (4 fins, about 0.2 fF) against the ring's swing coupled
* through their channel (up to about 0.15 fF inverted) within a small share of the swing, and
* settles within a few tens of ps after a ckr edge; its input high is vdd, above vreg, which keeps
* the pmos off at every corner (vdd - vreg >= 51 mV)
Np1 out in vreg vreg pmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nn1 out in vss vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* local wire load on the net the driver drives
Cw1 out vss {cwire*cscale}
.ends dco_fdrv
