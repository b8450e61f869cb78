* dco_fcell: one cell of the DCO's 63-cell thermometer fine bank: switched FinFET loads, no
* ideal capacitor (so it does not follow cscale). Ports: a (ring node) fb (the code bit inverted,
* from a dco_fdrv: vreg when the bit is 0, 0 when it is 1) vreg vss (the devices' bodies).
* Source and drain sit on the ring node, both gates on fb. With the bit at 1 (fb = 0) the pmos
* inverts while the ring node is above |Vtp|, most of the swing: the step. With the bit at 0
* (fb = vreg) the nmos inverts while the ring node is below vreg - Vtn: the corner compensation
* (it subtracts from the step, less at ss and more at ff). A higher code adds load (R1).
* Why gates on the bit, not the ring (the first cut had source and drain on a vdd-level bit):
* on vreg the ring swings 0..0.62 V, and the first cut's step fell from 1.91 to 1.59 coarse units
* at tt (run RS-1, docs/failures.md 83); and a cell whose gates take the bit needs only one
* inverter to drive it from vdd to vreg, so the bank's 63 drivers cost 126 devices, not 252 (the
* whole-loop decks' time goes as devices). Sizes from run RS-1 (band 10, fine 0 and 63, band 11,
* vreg at vref), fine range in coarse units tt / ss (wires = 2) / ff:
*   pmos RVT 2 + nmos RVT 1: 1.48 / 1.24 / 1.59 (too small at ss);
*   pmos RVT 3 + nmos RVT 2: 1.41 / 1.36 at tt / ss; pmos RVT 3 + nmos RVT 1: 2.84 / 2.25 / 3.33;
*   pmos RVT 3 + nmos LVT 1: 2.42 / 2.00 / 2.67, K_fine 6.5 MHz/LSB at 4.5 GHz at tt: this cell.
* The cell's source/drain diffusion stays on the ring node in both states: the bank's fixed load
* is about 9 % of a node's load at band 10 (4.93 -> 4.53 GHz at tt), which the 4/3 ring covers.
.subckt dco_fcell a fb vreg vss
* pmos RVT 3 fins: the step (RVT: the least spread of the pmos flavours)
Nvp a fb a vreg pmos_rvt l=21n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
* nmos LVT 1 fin: the corner compensation (an LVT nmos subtracts 0.4 coarse units more than RVT
* at tt, and about as much more at ss as at ff in proportion)
Nvn a fb a vss nmos_lvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
.ends dco_fcell
