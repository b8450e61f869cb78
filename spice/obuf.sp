* obuf: Lomvar output buffer (a leaf). Ring node ph0 in, 20 fF clock load out.
* Ports: in out vdd vss
*
* Four inverters, non-inverting overall. Gate cap is about 0.055 fF per fin
* (measured at tt with Miller), so 20 fF is about 360 fin-loads; from the 4 fins of
* the first stage that is an effort of about 90, four stages at about 3 each,
* which keeps every internal edge near 10 ps and the output edge sharp.
* Stage 1 is skewed to centre the duty (second attempt at rows duty_low/duty_high,
* docs/obuf.md): the ring node ph0 rises about 1.7 times slower than it falls and sits
* near 45 % high at vdd/2, but 50-51.6 % high above 0.4 vdd at every corner and band.
* An SLVT nmos against an RVT pmos puts stage 1's threshold there (DC: 0.394 / 0.397 /
* 0.394 vdd at tt / ss / ff; the flavours differ in work function only, so the skew
* tracks the corners); as the ring's edges scale with its period, the correction is
* about the same share of the period in every band. Stages 2-4 are RVT.
* Mismatch: each device carries delvtrand from sigvt1/sqrt(nfin); the large later
* stages keep their share of the duty spread small, the first stage (2 fins) dominates.
.subckt obuf in out vdd vss
* stage 1: 2/2 fins as before, so ph0's load (4 fins of gate) and the DCO's table barely
* move; the DCO's dummies on ph1 and ph2 (dco_dummy) are this same stage.
* pmos RVT 2 fins: the pull-up as before
Nmp1 n1 in vdd vdd pmos_rvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* nmos SLVT 2 fins: about 125 mV lower Vt than RVT, threshold 0.50 -> 0.39 vdd, so clk_out
* rises earlier on ph0's slow rise and falls later on its fall (+6 % duty, 44 -> 50 %)
Nmn1 n1 in vss vss nmos_slvt l=21n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
* stage 2: effort 3 from stage 1; sharpens ph0's 30-60 ps edges to about 10 ps.
* nmos 8 fins against pmos 6: the stronger pull-down of n2 brings clk_out's fall a little
* earlier and trims the nominal duty to the middle of the window (DCO + OBUF, nominal,
* 2.5/3.75/5 GHz: 6/7 gave 49.8-51.4 %, 6/8 gives 49.4-51.1 % over tt, ss, ff)
Nmp2 n2 n1 vdd vdd pmos_rvt l=21n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Nmn2 n2 n1 vss vss nmos_rvt l=21n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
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
