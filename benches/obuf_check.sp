* Lomvar output buffer check deck: OBUF (spice/obuf.sp) alone on an ideal 50 % clock with ring-node
* edges, into 20 fF; writes in, out and the two supply currents against time. OBUF's first stage
* runs on vreg (the DCO's regulated supply, an ideal source at the header's vref), the others on
* vdd; the input swings 0..vreg as the ring node does.
*
* Run it in a folder that holds obuf_run.inc (benches/obuf_check.py writes it; the lines below
* say what it holds) and a .spiceinit (set num_threads=1; osdi .../bsimcmg.osdi):
*     ngspice -b /path/to/benches/obuf_check.sp
* obuf_run.inc holds:
*   .option seed=N              the sample's seed, before the header's seed=1
*   .include <corner header>    models, .temp, vdd, vref, cscale, cwire, sigvt1 (signoff's)
*   .include <leaf netlist>     obuf
*   .param mm=0|1               nominal devices or a mismatch sample
*   .param per=T tstep=T tstop=T   the clock's period, the step (1/200 of it), the run length
* Result: obuf_wave.txt (time, v(in), v(out), i(vdd), i(vreg); wrdata pairs each with time).
.include obuf_run.inc

* uic and a 100 ps supply ramp: some mismatch samples failed the operating point
Vdd vdd 0 pwl(0 0 100p {vdd})
Vreg vreg 0 pwl(0 0 100p {vref})
* an ideal 50 % clock from 0.2 ns, 35 ps from rail to rail (0..vreg): the ring node's edge
Vin in 0 pulse(0 {vref} 0.2n 35p 35p {per/2-35p} {per})
Xdut in out vreg vdd 0 obuf
* the specification's clock load, an ideal capacitor, so it follows cscale
Cload out 0 {20f*cscale}

.csparam tstep=tstep
.csparam tstop=tstop

.control
set noaskquit
tran $&tstep $&tstop uic
wrdata obuf_wave.txt v(in) v(out) i(vdd) i(vreg)
.endc
.end
