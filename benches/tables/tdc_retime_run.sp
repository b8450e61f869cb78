* tdc_retime_run: RETIME at 2.5 and 5.0 GHz: ckr's latency after the reference's falling edge,
* its high time, and RETIME's power (a signoff deck: models, corner, cells come from signoff).
* The reference falls at 2.0 ns + 0.37 ps (off the ck grid: 0.37 ps after a ck rising edge
* at 5 GHz is inside flop 1's window no more than any other phase); two reference cycles run.
* Latency: from the reference's falling edge to ckr's rise, mid-rail to mid-rail, at both falls.
.param mm=0
.param fck=5e9
Vdd vdd 0 {vdd}
Vref ref 0 pulse({vdd} 0 2.00037n 20p 20p {2n-20p} 4n)
* ck: the DCO's buffered clock, 15 ps edges; it starts 33 ps in so its edges sit off ref's
Vck ck 0 pulse(0 {vdd} 33p 15p 15p {0.5/fck-15p} {1/fck})
Xret ref ck ckr vdd 0 retime
* the logic's clock tree input: about 2 fF
Cl ckr 0 {2f*cscale}
.tran 0.5p 8.6n 0 2p
.control
set noaskquit
foreach f 2.5e9 5e9
  alterparam fck = $f
  reset
  run
  let vh = 0.5*v(vdd)
  let pwr = -i(vdd)*v(vdd)
  meas tran tfall when v(ref)=vh fall=1 td=1n
  meas tran trise when v(ckr)=vh rise=1 td=2n
  meas tran tckrf when v(ckr)=vh fall=1 td=3.5n
  meas tran tref2 when v(ref)=vh fall=1 td=5n
  meas tran trise2 when v(ckr)=vh rise=1 td=6n
  meas tran eret integ pwr from=2n to=6n
  let lat = (trise - tfall)*1e12
  let lat2 = (trise2 - tref2)*1e12
  let hi = (tckrf - trise)*1e12
  let pw = eret/4e-9*1e6
  let ghz = $f/1e9
  if $f = 2.5e9
    echo "retime_latency_2g5_ps = $&lat"
    echo "retime_latency2_2g5_ps = $&lat2"
    echo "retime_high_2g5_ps = $&hi"
    echo "retime_power_2g5_uw = $&pw"
  else
    echo "retime_latency_5g0_ps = $&lat"
    echo "retime_latency2_5g0_ps = $&lat2"
    echo "retime_high_5g0_ps = $&hi"
    echo "retime_power_5g0_uw = $&pw"
  end
  destroy all
end
quit
.endc
.end
