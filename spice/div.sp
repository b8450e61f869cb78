* div: Lomvar's feedback divider DIV (a level: leaves only, no transistors of its own).
* Ports: ck p0 p1 p2 p3 s hold div vdd vss
*   N = 2P + S, P = p3..p0 in 5..10, S = s in 0..1: N = 10..20.
*
* Pulse swallow. The TSPC 2/3 prescaler (div_pre23) runs on ck and divides by 2, or by 3
* while mc is high. Its output q1 clocks a 4-bit loadable down counter c (div_tspcm
* flops, which store !c): c steps P, P-1, .., 1, then loads P again. The prescaler
* divides by 3 in the one cycle with c = 2 when s = 1, so a whole count is
* 2(P-1) + (2+S) = 2P + S ck periods.
*   tc  = (c == 1)             terminal count       ld = tc | F      t = tc & !F
*   mc  = s & (c == 2)         swallow               c' = ld ? P : c - 1
* div_out takes t at the ck edge that ends the c = 1 cycle (prescaler state (0,1))
* and holds div high for two ck periods: one div rising edge every N ck periods, two
* TSPC stages and an inverter after its ck edge.
*
* hold: forces the prescaler to (0,0) (q1 low, no counter clock) and sets the static
* latch F (NOR2 + AOI21), which makes the counter load P and keeps t low. After hold
* falls, the first ck rising edge moves the prescaler to (1,0) and the counter loads
* P on that q1 edge; q1 itself then clears F. The first div rising edge is
* launched by the (N+1)-th ck rising edge after hold falls (the first counted as 1),
* then one every N. F is static, so a long hold leaves nothing to leak away; the
* counter's own TSPC outputs float during hold but are reloaded before they are used.
*
* The counter, its decode and the latch run at q1 (<= 3 GHz) with two ck periods a
* step and use 1-fin static gates; only div_pre23 and div_out see ck: 0.57 fF at tt,
* 0.52 at ss, 0.67 at ff (ck's rising-edge charge / vdd, benches/div.py).
.subckt div ck p0 p1 p2 p3 s hold div vdd vss
* prescaler and output flop (the only ck loads)
Xpre ck mc hold q1 q2 holdb vdd vss div_pre23
Xout t q2 ck div vdd vss div_out
* counter: flop i stores cb_i = !c_i; loads !p_i when ld, else !(c-1)_i
Xc0 ld p0 ldb cb0 q1 cb0 vdd vss div_tspcm
Xc1 ld p1 ldb dec1 q1 cb1 vdd vss div_tspcm
Xc2 ld p2 ldb dec2 q1 cb2 vdd vss div_tspcm
Xc3 ld p3 ldb dec3 q1 cb3 vdd vss div_tspcm
Xi0 cb0 c0 vdd vss div_inv
Xi1 cb1 c1 vdd vss div_inv
Xi2 cb2 c2 vdd vss div_inv
Xi3 cb3 c3 vdd vss div_inv
* decrement c - 1: bit i flips when every lower bit is 0
*   dec0 = !c0 = cb0 (bit 0 toggles); dec1 = c1 ^ !c0; dec2 = c2 ^ !(c1|c0); dec3 = c3 ^ !(c2|c1|c0)
Xd1 c1 cb0 dec1 vdd vss div_xor2
Xn01 c0 c1 nor01 vdd vss div_nor2
Xd2 c2 nor01 dec2 vdd vss div_xor2
Xn012 c0 c1 c2 nor012 vdd vss div_nor3
Xd3 c3 nor012 dec3 vdd vss div_xor2
* terminal count tc = c0 & !c1 & !c2 & !c3  (tcb = its complement)
Xt01 cb0 c1 n01 vdd vss div_nor2
Xt23 c2 c3 n23 vdd vss div_nor2
Xtc n01 n23 tcb vdd vss div_nand2
* swallow mc = s & !c0 & c1 & !c2 & !c3
Xm1 c1 cb0 ma vdd vss div_nand2
Xm2 s n23 mb vdd vss div_nand2
Xm3 ma mb mc vdd vss div_nor2
* hold latch: set by hold, cleared by q1 once hold is low. The counter takes ld = 1 on
* the same q1 edge: F falls four stages after it, when the counter flops have resolved,
* and ld then has two ck periods to settle for the next q1 edge (cleared by q2 it had
* one, and that path set fmax at ss: failure note 5 in docs/div.md)
Xf1 hold f fb vdd vss div_nor2
Xf2 q1 holdb fb f vdd vss div_aoi21
* load and output enable
Xld tcb fb ld vdd vss div_nand2
Xldb ld ldb vdd vss div_inv
Xt tcb f t vdd vss div_nor2
.ends div
