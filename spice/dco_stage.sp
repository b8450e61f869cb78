* dco_stage: one stage of the DCO's three-stage ring, a NAND of in and en.
* Ports: in en out vreg vss (the DCO's regulated supply). The level ties en to the DCO's enable
* (through its driver) in one stage and to vreg in the other two, so all three stages are the
* same circuit and en low stops the ring (out high).
* Sizes: RVT, nmos 10 fins over a 20-fin foot, pmos 5 fins. The first cut (tools/dco_size on
* benches/tables: 6/12/3 fins, fmax 6.07 GHz at ss from 0.665 V) ran from vdd; on the regulator's
* vreg (0.614 V at ss) it reached 5.05 GHz at ss with doubled wires, band 0 (run RS-1). 4/3 as wide
* gave 6.43 GHz there, but the output buffer's larger first stage (and the dummies that copy it)
* and the fine cells' diffusion took it back to 5.23 GHz (run B-9 of bench dco), and the bench's
* 5 GHz point at fine 32 out of reach; 5/3 as wide with the coarse unit at 1.0 fF sets both ends of
* the range with margin: 6.31 GHz at ss (wires = 2) and 2.22 GHz at ff at band 63 fine 63 (run
* RS-2, docs/failures.md 86). The banks' fixed load dominates the ring's nodes, so the ring gains
* nearly in proportion to its width. The ratios stay as they were, so the ring node's edges and the
* output buffer's centring keep their shape. RVT: the least corner spread, and the most gate area
* for the drive (flicker, R8). The pull-up is not stacked: a stacked pair's mid node made ngspice
* abort (timestep too small) at the bench's steps (docs/dco.md, failure 1).
.subckt dco_stage in en out vreg vss
* pull-up: 5 fins (a pmos fin drives about twice an nmos fin over the foot here)
Np1 out in vreg vreg pmos_rvt l=21n nfin=5 delvtrand={mm*sigvt1/sqrt(5)*agauss(0,1,1)}
* enable pull-up of the NAND: holds out high while en is low; 1 fin, off while running
Np3 out en vreg vreg pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* pull-down: the input nmos (10 fins) over the enable foot (20 fins, gate at vreg while running):
* the foot is the NAND's second input and starves the stage lightly (R8)
Nn1 out in n2 vss nmos_rvt l=21n nfin=10 delvtrand={mm*sigvt1/sqrt(10)*agauss(0,1,1)}
Nn3 n2 en vss vss nmos_rvt l=21n nfin=20 delvtrand={mm*sigvt1/sqrt(20)*agauss(0,1,1)}
* local wire load on every net the stage drives
Cw2 n2 vss {cwire*cscale}
Cw3 out vss {cwire*cscale}
.ends dco_stage
