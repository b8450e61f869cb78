* obuf: Lomvar output buffer (a leaf). Ring node ph0 in, 20 fF clock load out.
* Ports: in out vreg vdd vss. Stage 1 runs on the DCO's regulated supply vreg, as the ring that
* drives it; stage 2, on vdd, restores the level (design review M4), stages 3 and 4 drive the load.
*
* Four inverters, non-inverting overall, p/n fins 5/4, 6/12, 18/18, 54/54. Gate cap is about
* 0.055 fF per fin (measured at tt with Miller), so 20 fF is about 360 fin-loads: an effort of
* about 40 from stage 1's 9 fins, about 2.5 a stage over four stages.
* Stage 1 is skewed to centre the duty (docs/obuf.md): the ring node ph0 rises slower than it
* falls and is high 46-48 % of the period at vreg/2 but 52-53 % at 0.39 vreg (tt, nominal, the
* fine bank that takes the inverted bit). An SLVT nmos against an RVT pmos puts stage 1's
* threshold near 0.39 of its supply; the flavours differ in work function only, so the skew
* tracks the corners, and as the ring's edges scale with its period the correction is about
* the same share of the period in every band.
* Mismatch (each device delvtrand = sigvt1/sqrt(nfin)): on ph0's slow edges stage 1's threshold
* offset dominates OBUF's share of the duty spread (0.78 of 0.82 % sigma at 2/2 fins, 5 GHz, tt,
* the ring's waveform replayed, run OB-2), so stage 1 is 5/4; the later stages are large.
.subckt obuf in out vreg vdd vss
* stage 1: 5/4 fins (was 2/2): about half the threshold's mismatch variance (OBUF's own duty
* sigma 0.82 -> 0.61 %, 5 GHz, tt, run OB-2) and sharper n1 edges (20-80 % about 15/10 ps against
* 20/12 ps), which also cut the vdd sensitivity of stage 2. It loads ph0 with 9 fins of gate,
* not 4: the DCO runs 2-6 % slower at a given code (ss, doubled wires, code 0,0: 5.584 -> 5.231
* GHz, run OB-2), and the DCO's dummies on ph1 and ph2 (dco_dummy) are this same stage, so the
* ring stays symmetric.
* pmos RVT 5 fins: one fin more than the nmos raises the threshold a little from the 4/4 stage's
* (clk_out's duty -1.0 point at 5 GHz, -0.8 at 2.5 GHz, tt, run OB-2), which centres the output
* over the corners and supplies; a narrower nmos would do the same with more mismatch
Nmp1 n1 in vreg vreg pmos_rvt l=21n nfin=5 delvtrand={mm*sigvt1/sqrt(5)*agauss(0,1,1)}
* nmos SLVT 4 fins: about 125 mV lower Vt than RVT, threshold 0.50 -> about 0.4 of vreg, so
* clk_out rises earlier on ph0's slow rise and falls later on its fall
Nmn1 n1 in vss vss nmos_slvt l=21n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)}
* stage 2: effort about 2.5 from stage 1; sharpens n1's edges to about 10 ps, and restores the
* level: n1 high is vreg, 51-109 mV under vdd (ss-ff), below the RVT pmos's threshold, so the
* pmos turns off. Its threshold must sit near n1's middle, vreg/2, not vdd/2, so the nmos is
* LVT and strong: 12 fins against the pmos's 6 (the stage sets the last half point of centring:
* with the 5/4 first stage, 14 fins put the worst mean - 3 sigma 0.5 points over row duty_low at
* tt and ss and 0.1 under it at ss with doubled wires, the worst mean + 3 sigma 1.2-1.3 points
* under row duty_high; 12 fins move the duty +0.49 / +0.37 / +0.27 points at
* 5.0 / 3.75 / 2.5 GHz, tt, runs OB-4, OB-5). The duty still rises with vdd, about +1.5 points per
* 100 mV at 5 GHz (tt): the pmos's gate drive is vdd and the nmos's is vreg, so n2's rise speeds
* up with vdd and its fall slows down; an LVT pmos cuts this by a fifth (and leaks with its gate
* at vreg), a wider nmos not at all, a wider stage 2 barely (run OB-2).
Nmp2 n2 n1 vdd vdd pmos_rvt l=21n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Nmn2 n2 n1 vss vss nmos_lvt l=21n nfin=12 delvtrand={mm*sigvt1/sqrt(12)*agauss(0,1,1)}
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
