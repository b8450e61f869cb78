* tdc_dly_sweep: delay per stage of the TDC's inverter line against fins and extra load.
* Included after a corner header (models, .temp, .param vdd cscale cwire sigvt1) and tdc_saff.
* Every line node carries what the TDC's taps carry: the next stage, one sense-amplifier input
* (the real tdc_saff, its clock held at `clkv`; its other input on a tap of the opposite sense,
* here a node of a second chain), the wire load, and an extra ideal load `cl`.
* The stage is written here with a free fin count `nf`; tdc_dly.sp holds the chosen one.
* Printed per point: "row nf cl clk tau_fall tau_rise" (seconds) from the middle stages (2..5).
.param mm=0 nf=1 cl=0 clkv=0
* gear, uic: the flops' latches are bistable at DC (clk high they evaluate); from 0 V the
* chains settle in the first 100 ps, before the edge at 150 ps
.option method=gear
.subckt sweep_stage in out vdd vss
Nmp out in vdd vdd pmos_rvt l=21n nfin={nf}
Nmn out in vss vss nmos_rvt l=21n nfin={nf}
Cw out vss {cwire*cscale+cl}
.ends
.subckt sweep_node n nb clk vdd vss
Xa clk n nb qa vdd vss tdc_saff
.ends
Vdd vdd 0 {vdd}
Vck ck 0 {clkv*vdd}
Vin a0 0 pulse(0 {vdd} 150p 8p 8p 300p 1n)
Vinb b0 0 pulse({vdd} 0 150p 8p 8p 300p 1n)
Xs1 a0 a1 vdd 0 sweep_stage
Xt1 b0 b1 vdd 0 sweep_stage
Xs2 a1 a2 vdd 0 sweep_stage
Xt2 b1 b2 vdd 0 sweep_stage
Xs3 a2 a3 vdd 0 sweep_stage
Xt3 b2 b3 vdd 0 sweep_stage
Xs4 a3 a4 vdd 0 sweep_stage
Xt4 b3 b4 vdd 0 sweep_stage
Xs5 a4 a5 vdd 0 sweep_stage
Xt5 b4 b5 vdd 0 sweep_stage
Xs6 a5 a6 vdd 0 sweep_stage
Xt6 b5 b6 vdd 0 sweep_stage
Xs7 a6 a7 vdd 0 sweep_stage
Xt7 b6 b7 vdd 0 sweep_stage
Xl1 a1 b1 ck vdd 0 sweep_node
Xl2 a2 b2 ck vdd 0 sweep_node
Xl3 a3 b3 ck vdd 0 sweep_node
Xl4 a4 b4 ck vdd 0 sweep_node
Xl5 a5 b5 ck vdd 0 sweep_node
Xl6 a6 b6 ck vdd 0 sweep_node
Xl7 a7 b7 ck vdd 0 sweep_node
.tran 0.5p 650p 0 2p uic
.control
set noaskquit
foreach ck 0 1
  foreach n 1 2 3
    foreach c 0 0.1e-15 0.2e-15
      alterparam nf = $n
      alterparam cl = $c
      if $ck = 1
        alterparam clkv = 1
      else
        alterparam clkv = 0
      end
      reset
      run
      meas tran t2r when v(a2)=0.5*vdd rise=1 td=120p
      meas tran t5r when v(a5)=0.5*vdd fall=1 td=120p
      meas tran t2f when v(a2)=0.5*vdd fall=1 td=120p
      meas tran t5f when v(a5)=0.5*vdd rise=1 td=120p
      let tfall = (t5r - t2r)/3
      let trise = (t5f - t2f)/3
      echo "row $n $c $ck $&tfall $&trise"
      destroy all
    end
  end
end
quit
.endc
.end
