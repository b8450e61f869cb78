# spice/: Lomvar's transistor blocks

One block a file, hand-written SPICE on ASAP7 (`$PDK_ROOT/asap7`, BSIM-CMG through OSDI). Every
file holds one `.subckt` named as the file. The reasons for sizes stand in short comments beside
the devices.

## Leaves and levels

- A **leaf** holds transistors and no instance of another project subcircuit. Leaves are what
  `signoff/lomvar.toml` lists under `[library] cells`; signoff includes them through
  `$SIGNOFF_NETLIST` (`netlist = "spice/{cell}.sp"`).
- A **level** (`dco.sp`, `tdc.sp`, `div.sp`, `lomvar.sp`) only instantiates leaves and ideal
  parts. A bench `.include`s the levels it needs after `$SIGNOFF_NETLIST`; a level never includes
  its leaves itself.

| block | level file | ports (in order) | leaves |
|---|---|---|---|
| DCO | `dco.sp` | `en c0..c5 f0..f62 ph0 ckd vreg vdd vss` | `dco_stage`, `dco_cunit`, `dco_fcell`, `dco_fcell0`, `dco_fload`, `dco_cbuf`, `dco_dummy`, `dco_drv`, `dco_fdrv` |
| TDC | `tdc.sp` | `start stop q0..q15 vdd vss` | `tdc_dly`, `tdc_saff`, ... |
| DIV | `div.sp` | `ck p0 p1 p2 p3 s hold div vdd vss` | `div_pre23`, `div_tspc*`, ... |
| RETIME | `retime.sp` (a leaf) | `ref ck ckr vdd vss` | itself |
| OBUF | `obuf.sp` (a leaf) | `in out vreg vdd vss` | itself |
| whole analog | `lomvar.sp` | see the file | all of the above |

Control sense: a higher DCO code (coarse `c*` or fine `f*` high) adds load and **lowers** the
frequency (design review R1). `f0..f62` is a thermometer code.

## Rules every leaf keeps

- FinFET instance names start with `N` (pmos too); `l=21n`; the fin count is the size.
- Mismatch: every FinFET carries
  `delvtrand={mm*sigvt1/sqrt(NFIN)*agauss(0,1,1)}` with NFIN its own fin count written as a number.
  `sigvt1` comes from the corner; the bench sets `.param mm=0` (nominal) or `mm=1` (a mismatch
  sample drawn from the run's seed). ngspice draws `agauss` once per instance; `gauss` is not.
- Every net a leaf drives (its internal nets and its outputs) carries `C... net vss {cwire*cscale}`.
  Supplies carry none.
- Ideal capacitors are `{C*cscale}`, ideal resistors `{R*rscale}`.
- The corner parameters `vdd`, `rscale`, `cscale`, `cwire`, `sigvt1` come from signoff's
  `$SIGNOFF_HEADER`; no cell defines them.
