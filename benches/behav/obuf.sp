* Bench-only behavioural output buffer (not product IP; kept out of spice/).
* Same name and ports as spice/obuf.sp: an ideal comparator at vdd/2 driving the load.
.subckt obuf in out vsup vss
Bo out vss V = v(vsup) * 0.5 * (1 + tanh(40 * (v(in) / v(vsup) - 0.5)))
.ends obuf
