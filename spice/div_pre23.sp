* div_pre23: TSPC 2/3 prescaler of the divider DIV (a leaf).
* Ports: ck mc hold q1 q2 holdb vdd vss
*
* Two positive-edge TSPC flops on ck (Yuan-Svensson, 9T). A TSPC flop holds the value
* of its first-stage node x at the rising edge, so the first stage is the logic:
*   FF1: x1 = NAND3(q1b, NAND2(q2,mc), holdb)  ->  q1 <= !q1 & !(q2 & mc) & !hold
*   FF2: x2 = INV(q1b)                          ->  q2 <= q1
* States (q1,q2): mc=0: (1,0)->(0,1)->(1,0), divide by 2; mc=1: (0,1)->(0,0) is
* inserted, divide by 3. mc is read only at the edge that leaves (0,1), two ck periods
* after q1 rose, so the counter (clocked by q1) has that long to settle it.
* hold forces q1 low; the state falls to (0,0) within two edges and stays there. After
* hold falls, the first rising ck edge takes (0,0) to (1,0): q1 rises on a known edge.
* Unused state (1,1) goes to (0,1): self-starting.
*
* Clock load (ck): 1 + 1 + 1 + 2 fins per flop (stage-1 pmos, stage-2 pmos and foot,
* stage-3 clock nmos): the plan gives DIV and RETIME about 2 fF together; the whole
* divider measures 0.57 fF at tt (ck's rising-edge charge / vdd, benches/div.py).
* The stage-3 clock nmos are 2 fins because the output edges (q1b, q2) start the whole
* divider's timing; the rest is 1 fin (the smallest device).
.subckt div_pre23 ck mc hold q1 q2 holdb vdd vss
* hold inverter (static input, 1 fin)
Nmph holdb hold vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmnh holdb hold vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* nmc = NAND2(q2, mc): read one full ck period after q2 rises
Nmpa nmc q2 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmpb nmc mc vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmna nmc q2 na vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nmnb na mc vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* ---- FF1, stage 1: x1 = NAND3(q1b, nmc, holdb), pull-up gated by ck (1 fin: the clock
* pmos only has to lift x1 during the low half period, >= 83 ps at 6 GHz)
* pmos next to x1 (no charge sharing onto x1 while ck is high)
Nm1pc x1 ck x1p vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm1p1 x1p q1b vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm1p2 x1p nmc vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm1p3 x1p holdb vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* three nmos in series: 2 fins each so x1 falls in time at 6 GHz, ss
Nm1n1 x1 q1b x1a vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nm1n2 x1a nmc x1b vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nm1n3 x1b holdb vss vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* FF1, stage 2: y1 precharged high while ck is low, pulled low at the edge if x1 = 1
Nm1p4 y1 ck vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm1n4 y1 x1 y1a vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm1n5 y1a ck vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* FF1, stage 3: q1b = !y1 while ck is high, held while ck is low (2 fins: drives x1, x2,
* and the q1 buffer); clock nmos next to q1b (no charge sharing when y1 precharges)
Nm1p5 q1b y1 vdd vdd pmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nm1n6 q1b ck q1c vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nm1n7 q1c y1 vss vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* ---- FF2, stage 1: x2 = INV(q1b)
Nm2pc x2 ck x2p vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm2p1 x2p q1b vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm2n1 x2 q1b vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* FF2, stage 2
Nm2p4 y2 ck vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm2n4 y2 x2 y2a vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nm2n5 y2a ck vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* FF2, stage 3: q2 (2 fins: drives nmc, the F latch and the retime qualifier chain)
Nm2p5 q2 y2 vdd vdd pmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nm2n6 q2 ck q2c vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nm2n7 q2c y2 vss vss nmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* q1 = INV(q1b): the counter clock, 4 counter flops of 4 clocked fins (about 1 fF):
* 3 fins for a clean edge
Nmpq q1 q1b vdd vdd pmos_rvt l=21n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Nmnq q1 q1b vss vss nmos_rvt l=21n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
* wire load on every driven net
Cw1 holdb vss {cwire*cscale}
Cw2 nmc vss {cwire*cscale}
Cw3 na vss {cwire*cscale}
Cw4 x1 vss {cwire*cscale}
Cw5 x1p vss {cwire*cscale}
Cw6 x1a vss {cwire*cscale}
Cw7 x1b vss {cwire*cscale}
Cw8 y1 vss {cwire*cscale}
Cw9 y1a vss {cwire*cscale}
Cw10 q1b vss {cwire*cscale}
Cw11 q1c vss {cwire*cscale}
Cw12 x2 vss {cwire*cscale}
Cw13 x2p vss {cwire*cscale}
Cw14 y2 vss {cwire*cscale}
Cw15 y2a vss {cwire*cscale}
Cw16 q2 vss {cwire*cscale}
Cw17 q2c vss {cwire*cscale}
Cw18 q1 vss {cwire*cscale}
.ends div_pre23
