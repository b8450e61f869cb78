* dco_fload: a fixed load on the DCO's ring node ph0 (one instance). Ports: a (ph0) vreg vss.
* ph0's fine cells (dco_fcell0) are lighter than dco_fcell: with the bit at 0 neither of their
* devices inverts, where dco_fcell's LVT nmos does over the lower part of the swing, and at 1 their
* pair weighs less than dco_fcell's 3-fin pmos. Without this load ph0 is the lighter node, a coarse
* unit on it weighs more than one on ph1 or ph2, and the bands' steps come uneven (the first
* attempt at issue 32, with no fine cells on ph0: band steps 5.0 and 10.5 ps in turn at tt;
* docs/failures.md, 110). Sized so that the bands step as with dco_fcell on all three nodes
* (7.7-8.6 ps at bands 5-10, tt).
.subckt dco_fload a vreg vss
* pmos RVT 8 fins, gate at vss: inverted while a is above |Vtp|, as the on cells' pmos on ph1, ph2
Nlp a vss a vreg pmos_rvt l=21n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
* nmos LVT 14 fins, gate at vreg: inverted while a is below vreg - Vtn, as the off cells' nmos there
Nln a vreg a vss nmos_lvt l=21n nfin=14 delvtrand={mm*sigvt1/sqrt(14)*agauss(0,1,1)}
.ends dco_fload
