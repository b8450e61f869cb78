* dco_fcell0: one cell of the DCO's fine bank on ring node ph0, the node that feeds the output
* buffer (21 of the 63 cells; dco_fcell is the cell on ph1 and ph2). Switched FinFET loads, no
* ideal capacitor. Ports: a (ring node ph0) fb (the code bit inverted, from a dco_fdrv: vreg when
* the bit is 0, 0 when it is 1) vreg vss. A higher code adds load (R1).
* Why a cell of its own on ph0 (issue 32; docs/failures.md, 110): dco_fcell's switched device is
* a pmos, which inverts only while its node is above |Vtp|, so each cell switched on slows the
* node's fall more than its rise. On ph1 and ph2 that cancels round the ring; on ph0, which OBUF
* reads, it moved clk_out's duty about 0.035 point a fine LSB (1.6-1.7 points over the codes the
* tracker holds, fine 9 to 54). Here a pmos and an nmos switch on together with the bit, so the
* load covers ph0's whole swing, both edges alike: the duty moves about 0.15 point from fine 9 to
* 54 (DCO + OBUF at static codes, tt).
.subckt dco_fcell0 a fb vreg vss
* the true bit on vreg for the nmos's gate: RVT 1/1, the least that drives one fin of gate
Np0 t fb vreg vreg pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nn0 t fb vss vss nmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* the load: pmos (gate fb) inverted while a is above |Vtp|, nmos (gate t) while a is below
* vreg - Vtn, both on with the bit at 1 and both off at 0. SRAM flavour, 1 fin each: the smallest
* pair whose step is near dco_fcell's (1.1 times it), so consecutive codes step ph0 about as
* they step ph1 and ph2
Nvp a fb a vreg pmos_sram l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nvn a t a vss nmos_sram l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* wire load on the net the cell drives
Cw1 t vss {cwire*cscale}
.ends dco_fcell0
