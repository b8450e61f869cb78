* tdc_sbuf: the input buffer of start and of stop (one each, so both see the same edge and
* present the same small load to the reference and the divider). Two inverters (non-inverting).
* Ports: in out vdd vss. A leaf.
.subckt tdc_sbuf in out vdd vss
Nm1p mid in vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm1n mid in vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm2p out mid vdd vdd pmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nm2n out mid vss vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Cw1 mid vss {cwire*cscale}
Cw2 out vss {cwire*cscale}
.ends tdc_sbuf
