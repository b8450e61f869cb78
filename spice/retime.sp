* retime: the logic clock ckr, the reference's falling edge retimed by the DCO clock ck (ckd,
* 2.5 to about 6 GHz). ref is inverted and sampled on ck's rising edge by flop 1; flops 2 and 3
* follow on the same ck, and ckr is flop 3's output. So ckr rises on a ck edge, two ck periods
* after the first ck edge that catches the inverted reference, plus clock-to-output, and stays
* high for half a reference period (2 ns).
* Why three flops: flop 1 samples an edge that is asynchronous to ck and can go metastable; a
* single flop would send a metastable edge straight into the logic clock. Flops 2 and 3 give it
* two periods less clock-to-output and setup (2 x 133 ps at 5 GHz) to resolve. Measured on flop 1
* at ss, 5.0 GHz (benches/tables/tdc_retime_mtbf.py): regeneration tau 3.83 ps, window
* Tw 4.46 ps, tcq 41 ps, setup 26 ps; at 250 million samples a second (tools/tdc_size mtbf) the
* mean time between failures is 1e23 s with three flops (2 flops: 1e8 s, 6 years), against a
* budget of 1e6 years an instance (a thousand tiles, a thousand years a chip). At 6 GHz: 1e15.7 s.
* Static master-slave flops (transmission gates, clocked-inverter keepers): the master latch
* regenerates through its cross-coupled pair, where a TSPC stage has no positive feedback and
* resolves only by gain. The flops are lvt: at ss (0.665 V, 125 C) rvt gave tau 9.25 ps and
* 1e5 s with three flops. The master latch (inverter and keeper) has 2 fins a device, so wire
* load is a small part of its node capacitance: with 1 fin, tau was 5.83 ps. The rest is 1 fin:
* the period is 167-200 ps and 1-fin gates keep the clock load, and the power, low.
* Ports: ref ck ckr vdd vss. A leaf.
.subckt retime ref ck ckr vdd vss
* reference inverter: 1 fin, a small load on the shared reference
Nri_p d1 ref vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nri_n d1 ref vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* local clock: ckb = not ck, cki = not ckb. 2 fins each: they drive 3 flops x 8 gate fins;
* cki (not ck itself) times the flops, so both phases come from the same two stages
Nc1p ckb ck vdd vdd pmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nc1n ckb ck vss vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nc2p cki ckb vdd vdd pmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nc2n cki ckb vss vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* flop 1: d1 -> q1. Master: TG open while ck is low; inverter; keeper closes at ck rise
* (inverter and keeper 2 fins: the regenerating pair; see above)
Nf1t1n m1a ckb d1 vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf1t1p m1a cki d1 vdd pmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf1i1p m1b m1a vdd vdd pmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nf1i1n m1b m1a vss vss nmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nf1k1p m1a m1b m1p vdd pmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nf1k1q m1p ckb vdd vdd pmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nf1k1n m1a m1b m1n vss nmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nf1k1m m1n cki vss vss nmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* slave: TG open while ck is high; inverter to the output; keeper closes at ck fall
Nf1t2n s1a cki m1b vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf1t2p s1a ckb m1b vdd pmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf1i2p q1 s1a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf1i2n q1 s1a vss vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf1k2p s1a q1 s1p vdd pmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf1k2q s1p cki vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf1k2n s1a q1 s1n vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf1k2m s1n ckb vss vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* flop 2: q1 -> q2. Master: TG open while ck is low; inverter; keeper closes at ck rise
* (inverter and keeper 2 fins: the regenerating pair; see above)
Nf2t1n m2a ckb q1 vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf2t1p m2a cki q1 vdd pmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf2i1p m2b m2a vdd vdd pmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nf2i1n m2b m2a vss vss nmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nf2k1p m2a m2b m2p vdd pmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nf2k1q m2p ckb vdd vdd pmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nf2k1n m2a m2b m2n vss nmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nf2k1m m2n cki vss vss nmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* slave: TG open while ck is high; inverter to the output; keeper closes at ck fall
Nf2t2n s2a cki m2b vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf2t2p s2a ckb m2b vdd pmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf2i2p q2 s2a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf2i2n q2 s2a vss vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf2k2p s2a q2 s2p vdd pmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf2k2q s2p cki vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf2k2n s2a q2 s2n vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf2k2m s2n ckb vss vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* flop 3: q2 -> ckr. Master: TG open while ck is low; inverter; keeper closes at ck rise
* (inverter and keeper 2 fins: the regenerating pair; see above)
Nf3t1n m3a ckb q2 vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf3t1p m3a cki q2 vdd pmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf3i1p m3b m3a vdd vdd pmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nf3i1n m3b m3a vss vss nmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nf3k1p m3a m3b m3p vdd pmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nf3k1q m3p ckb vdd vdd pmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nf3k1n m3a m3b m3n vss nmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nf3k1m m3n cki vss vss nmos_lvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* slave: TG open while ck is high; inverter to the output; keeper closes at ck fall
Nf3t2n s3a cki m3b vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf3t2p s3a ckb m3b vdd pmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf3i2p ckr s3a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf3i2n ckr s3a vss vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf3k2p s3a ckr s3p vdd pmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf3k2q s3p cki vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf3k2n s3a ckr s3n vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nf3k2m s3n ckb vss vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* wire load on every net the cell drives
Cw0 d1 vss {cwire*cscale}
Cw1 ckb vss {cwire*cscale}
Cw2 cki vss {cwire*cscale}
Cw3 q1 vss {cwire*cscale}
Cw4 q2 vss {cwire*cscale}
Cw5 ckr vss {cwire*cscale}
Cw6 m1a vss {cwire*cscale}
Cw7 m1b vss {cwire*cscale}
Cw8 m1p vss {cwire*cscale}
Cw9 m1n vss {cwire*cscale}
Cw10 s1a vss {cwire*cscale}
Cw11 s1p vss {cwire*cscale}
Cw12 s1n vss {cwire*cscale}
Cw13 m2a vss {cwire*cscale}
Cw14 m2b vss {cwire*cscale}
Cw15 m2p vss {cwire*cscale}
Cw16 m2n vss {cwire*cscale}
Cw17 s2a vss {cwire*cscale}
Cw18 s2p vss {cwire*cscale}
Cw19 s2n vss {cwire*cscale}
Cw20 m3a vss {cwire*cscale}
Cw21 m3b vss {cwire*cscale}
Cw22 m3p vss {cwire*cscale}
Cw23 m3n vss {cwire*cscale}
Cw24 s3a vss {cwire*cscale}
Cw25 s3p vss {cwire*cscale}
Cw26 s3n vss {cwire*cscale}
.ends retime
