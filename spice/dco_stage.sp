* dco_stage: one stage of the DCO's three-stage ring, a NAND of in and en.
* Ports: in en out vdd vss. The level ties en to the DCO's enable in one stage and to vdd in
* the other two, so all three stages are the same circuit and en low stops the ring (out high).
* Sizes from tools/dco_size on benches/tables (dco_stage.csv, dco_loads.csv): RVT, nmos 6 fins,
* pmos 3 fins. With the banks' fixed load at code 0 the model gives 6.0 GHz at ss (code 0;
* measured 6.12) and the slope of the period against load sets K_fine near 5 GHz (measured
* 7.3 MHz/LSB at tt). RVT: the least corner spread, and the most gate area for the drive
* (flicker, R8). The pull-up is not stacked: a stacked pair's mid node made ngspice abort
* (timestep too small) at the bench's steps (docs/dco.md, failure 1).
.subckt dco_stage in en out vdd vss
* pull-up: 3 fins (a pmos fin drives about twice an nmos fin over the foot here)
Np1 out in vdd vdd pmos_rvt l=21n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
* enable pull-up of the NAND: holds out high while en is low; 1 fin, off while running
Np3 out en vdd vdd pmos_rvt l=21n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
* pull-down: the input nmos (6 fins) over the enable foot (12 fins, gate at vdd while running):
* the foot is the NAND's second input and starves the stage lightly (R8)
Nn1 out in n2 vss nmos_rvt l=21n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Nn3 n2 en vss vss nmos_rvt l=21n nfin=12 delvtrand={mm*sigvt1/sqrt(12)*agauss(0,1,1)}
* local wire load on every net the stage drives
Cw2 n2 vss {cwire*cscale}
Cw3 out vss {cwire*cscale}
.ends dco_stage
