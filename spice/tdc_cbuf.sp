* tdc_cbuf: the clock buffer that drives the clk pins of the 16 sampling flops from the end of
* the stop's replica line. Two inverters (non-inverting, the stop's rising edge samples).
* Load: 16 x (4-fin tail + 4 precharge fins) = 128 gate fins plus wires, about 7 fF.
* Ports: in out vdd vss. A leaf.
.subckt tdc_cbuf in out vdd vss
* first stage 3 fins: about the load of a line tap on the last replica stage, so that stage's
* delay stays near the line's step; fan-out to the 12-fin stage is 4
Nm1p mid in vdd vdd pmos_rvt l=21n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Nm1n mid in vss vss nmos_rvt l=21n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
* second stage 12 fins: a clean clk edge (about 10 ps) into 7 fF keeps the flops' aperture short
Nm2p out mid vdd vdd pmos_rvt l=21n nfin=12 delvtrand={mm*sigvt1/sqrt(12)*agauss(0,1,1)}
Nm2n out mid vss vss nmos_rvt l=21n nfin=12 delvtrand={mm*sigvt1/sqrt(12)*agauss(0,1,1)}
Cw1 mid vss {cwire*cscale}
Cw2 out vss {cwire*cscale}
.ends tdc_cbuf
