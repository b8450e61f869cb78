* tdc_dly: one stage of the TDC's delay lines (lines A and B, and the stop's replica line): an
* inverter. 1 fin each side: with a tap's load (the next stage, one tdc_saff input of 2 fins, the
* wire) the step is 7.21 ps at tt, 10.8 at ss, 4.93 at ff (benches/tables/tdc_dly_<corner>.csv,
* picked by tools/tdc_size: fewest fins inside 6-9 ps at tt, so least power and load); 2 fins
* give 5.2 ps at tt, too fine for the span, and an extra load would be an ideal cap that moves
* with cscale, not with the devices.
* p and n fins are equal: ASAP7's p and n fins are about as strong, so rise and fall steps match
* within 1.6 % (7.15 / 7.27 ps), and the two complementary lines cancel what is left.
* Ports: in out vdd vss. A leaf.
.subckt tdc_dly in out vdd vss
Nmp out in vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmn out in vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Cw out vss {cwire*cscale}
.ends tdc_dly
