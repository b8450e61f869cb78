* obuf: Lomvar output buffer (a leaf). Ring node ph0 in, 20 fF clock load out.
* Ports: in out vreg vdd vss. Stage 1 runs on the DCO's regulated supply vreg, as the ring that
* drives it; stage 2, on vdd, restores the level (design review M4), stages 3 and 4 drive the load.
*
* Four inverters, non-inverting overall, p/n fins 8/8, 12/25, 18/18, 54/54. Gate cap is about
* 0.055 fF per fin (measured at tt with Miller), so 20 fF is about 360 fin-loads: an effort of
* about 22 from stage 1's 16 fins, about 2.2 a stage over four stages.
* Stage 1 is skewed to centre the duty (docs/obuf.md): the ring node ph0 rises slower than it
* falls. An SLVT nmos against an RVT pmos puts stage 1's threshold near 0.4 of its supply; the
* flavours differ in work function only, so the skew tracks the corners, and as the ring's edges
* scale with its period the correction is about the same share of the period in every band.
* ph0's own fine cells (spice/dco_fcell0.sp) load both its edges alike, so clk_out's duty holds
* over the fine code: at tt, band 9, nominal, 49.62-50.60 % from fine 9 to 54 and vdd 0.665 to
* 0.735 V (DCO + OBUF at static codes, development run DX-7, 2026-12-24; the rows are judged on
* the buffer bench, docs/obuf.md).
* Mismatch (each device delvtrand = sigvt1/sqrt(nfin)): on ph0's slow edges stage 1's threshold
* offset dominates OBUF's share of the duty spread (0.78 of 0.82 % sigma at 2/2 fins, 5 GHz, tt,
* the ring's waveform replayed, run OB-2), so stage 1 is 8/8; the later stages are large.
.subckt obuf in out vreg vdd vss
* stage 1: 8/8 fins: a third less threshold mismatch than 5/4, and sharper n1 edges, which cut
* stage 2's vdd sensitivity (the duty's rise over 0.665-0.735 V: 0.78 point with 10/8 and 12/24
* behind it against 1.14 with 5/4 and 6/12, tt, development run DX-2; docs/failures.md, 110).
* It loads ph0 with 16 fins of gate; the DCO's dummies on ph1 and ph2 (dco_dummy) are this same
* stage, so the ring stays symmetric. Equal fins put the threshold a little lower than 5/4 did
* (the pmos's extra fin raised it), which ph0's fine cells, now even on both edges, ask for.
Nmp1 n1 in vreg vreg pmos_rvt l=21n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
* nmos SLVT 4 fins: about 125 mV lower Vt than RVT, threshold 0.50 -> about 0.4 of vreg, so
* clk_out rises earlier on ph0's slow rise and falls later on its fall
Nmn1 n1 in vss vss nmos_slvt l=21n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
* stage 2: effort about 2.3 from stage 1; sharpens n1's edges to about 10 ps, and restores the
* level: n1 high is vreg, 51-109 mV under vdd (ss-ff), below the RVT pmos's threshold, so the
* pmos turns off. Its threshold must sit near n1's middle, vreg/2, not vdd/2, so the nmos is
* LVT and strong: 25 fins against the pmos's 12, the ratio of the 6/12 stage it replaces, at twice
* the size for stage 1's 16 fins. The duty still rises with vdd (+0.8 point from 0.665 to
* 0.735 V at 5 GHz, tt, run DX-7): the pmos's gate drive is vdd and the nmos's is vreg, so n2's
* rise speeds up with vdd and its fall slows down; an LVT pmos cuts this by a fifth (and leaks
* with its gate at vreg), a wider nmos not at all (run OB-2).
Nmp2 n2 n1 vdd vdd pmos_rvt l=21n nfin=12 delvtrand={mm*sigvt1/sqrt(12)*agauss(0,1,1)}
Nmn2 n2 n1 vss vss nmos_lvt l=21n nfin=25 delvtrand={mm*sigvt1/sqrt(25)*agauss(0,1,1)}
* stage 3: effort 3
Nmp3 n3 n2 vdd vdd pmos_rvt l=21n nfin=18 delvtrand={mm*sigvt1/sqrt(18)*agauss(0,1,1)}
Nmn3 n3 n2 vss vss nmos_rvt l=21n nfin=18 delvtrand={mm*sigvt1/sqrt(18)*agauss(0,1,1)}
* stage 4: drives 20 fF plus wire; 54 fins each side give about 10 ps edges
Nmp4 out n3 vdd vdd pmos_rvt l=21n nfin=54 delvtrand={mm*sigvt1/sqrt(54)*agauss(0,1,1)}
Nmn4 out n3 vss vss nmos_rvt l=21n nfin=54 delvtrand={mm*sigvt1/sqrt(54)*agauss(0,1,1)}
* wire load on every net the leaf drives
Cw1 n1 vss {cwire*cscale}
Cw2 n2 vss {cwire*cscale}
Cw3 n3 vss {cwire*cscale}
Cwo out vss {cwire*cscale}
.ends obuf
