* tdc_skew: the start's skew delay and the split into the two complementary lines.
* The stop path ends in the clock buffer (tdc_cbuf) and the flops' aperture (the StrongARM
* decides some 8 ps after its clk crosses mid-rail), about 35 ps at tt; this chain puts about the
* same delay ahead of taps a0/b0, so start and stop rising together read 8 ones: four 1-fin
* stages on line A's side, set by the measured zero offset (-3.0 ps at tt, -1.5 at ss, -3.0 at
* ff: benches/tdc.py). Built of the same inverters as the paths it matches, so it tracks them.
* out (line A) follows in; outb (line B) is its complement at the same moment: from node n2,
* A takes two 1-fin inverters and B one stacked inverter (two 1-fin devices in series each side,
* about twice a single one's delay), so the two edges leave together and every flop downstream
* sees a true differential crossing at mid-rail.
* Ports: in out outb vdd vss. A leaf.
.subckt tdc_skew in out outb vdd vss
* stages 1 and 2: 1-fin inverters (stacked ones here made the start 16 ps late at tt)
Nm1p n1 in vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm1n n1 in vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm2p n2 n1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm2n n2 n1 vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* line A head: two 1-fin inverters (as line stages, so a0's edge has the line's slope)
Nm3p n3 n2 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm3n n3 n2 vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm4p out n3 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm4n out n3 vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* line B head: one stacked inverter of 1-fin devices, about the delay of A's two inverters:
* b0 leads a0 by 2.7 ps at tt and taps 1-6 by 0.2-0.8 ps (s0 to a0: 28 ps)
* (a 2-fin stack led A by 5.5 ps at tt, which alternated the flops' crossing level and paired
* the steps; docs/tdc.md)
Nm5p outb n2 p5 vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm5q p5 n2 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm5n outb n2 s5 vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm5m s5 n2 vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Cw1 n1 vss {cwire*cscale}
Cw2 n2 vss {cwire*cscale}
Cw3 n3 vss {cwire*cscale}
Cw8 p5 vss {cwire*cscale}
Cw9 s5 vss {cwire*cscale}
Cw10 out vss {cwire*cscale}
Cw11 outb vss {cwire*cscale}
.ends tdc_skew
