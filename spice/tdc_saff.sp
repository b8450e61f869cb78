* tdc_saff: the TDC's sampling flop. A StrongARM sense amplifier, clocked by the delayed stop,
* followed by a NAND set-reset latch that holds q through the precharge phase, so q stays put
* from just after one stop edge until the next (the logic reads it about 2 ns later on ckr).
* q = 1 when inp > inn at clk's rising edge. The TDC wires tap k of line A and tap k of line B,
* its complement, to inp and inn (the rising one on inp), so every flop sees the same true
* differential crossing near mid-rail and the pair's mismatch is its offset.
* Ports: clk inp inn q vdd vss. A leaf.
.subckt tdc_saff clk inp inn q vdd vss
* tail: 4 fins, twice the pair, so the pair's source falls fast and the aperture is short
Nmt  tail clk vss vss nmos_rvt l=21n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)}
* input pair: rvt, 2 fins each; sigma(Vos) = 20 mV*sqrt(2/2) = 20 mV, about 0.15 ps at the taps'
* 0.14 V/ps differential slew; 2 fins keep the tap load small (tau table, benches/tables).
* (lvt and slvt pairs were tried while each tap was compared with a fixed mid-rail reference,
* where the pair had too little overdrive; a complementary tap swings away within a step, so
* rvt is enough, and it keeps the offset and leakage of the regular flavour)
Nm1  x inp tail vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nm2  y inn tail vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* cross-coupled latch: 1 fin each is enough; it has 2 ns to resolve before the logic reads q
Nm3  outn outp x vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm4  outp outn y vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm5  outn outp vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm6  outp outn vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* precharge of both outputs and both inner nodes while clk is low: 1 fin each, 2 ns to do it
Nm7  outn clk vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm8  outp clk vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm9  x clk vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm10 y clk vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* NAND set-reset latch: outn low sets q, outp low resets it, both high (precharge) hold.
* 1 fin per device: it drives one logic input; each side loads outn/outp alike.
Nn1a q   outn vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nn1b q   qb   vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nn1c q   outn s1  vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nn1d s1  qb   vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nn2a qb  outp vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nn2b qb  q    vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nn2c qb  outp s2  vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nn2d s2  q    vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* wire load on every net the cell drives
Cw1 tail vss {cwire*cscale}
Cw2 x    vss {cwire*cscale}
Cw3 y    vss {cwire*cscale}
Cw4 outn vss {cwire*cscale}
Cw5 outp vss {cwire*cscale}
Cw6 q    vss {cwire*cscale}
Cw7 qb   vss {cwire*cscale}
Cw8 s1   vss {cwire*cscale}
Cw9 s2   vss {cwire*cscale}
.ends tdc_saff
