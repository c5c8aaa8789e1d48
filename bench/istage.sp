Integrator testbench: step per ki code, clamp, P-only mode, droop
.include spice/i_stage.spice
.include bench/clocks.inc

.param xstep=0.5 k1=0 k0=0 pon=0 vc4=0
.options reltol=1e-5 vntol=1e-8 rshunt=1e12
* Every figure is read where the output is flat, so the step is left at 5 ns: against 1 ns the DC gain moved
* by 0.2 % and the steps and clamps not at all (slow_hot)

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 1.5
iib ib 0 10u
rib ib 0 10meg
xclk phi_fb phi_rst phi_sns phi_tr phi_cmp bench_clocks vhi={vdd}
eki1 ki1 0 vdd 0 {k1}
eki0 ki0 0 vdd 0 {k0}
epon p_only 0 vdd 0 {pon}

* charge amplifier output: zero in phi_rst, the sample from phi_sns until the next phi_rst
bx x 0 v = '{xstep} * min(1, (time - 1.21u - 2u*floor((time - 1.21u)/2u))/100n)
+ * max(0, min(1, (1.8u - (time - 1.21u - 2u*floor((time - 1.21u)/2u)))/10n))'
bcp cap 0 v = '1.5 + v(x)/2'
bcn can 0 v = '1.5 - v(x)/2'
rcp cap inp 1k
rcn can inn 1k

xph phi_fb phi_rst phi_sns phi_tr snsd snsdb az tr trb q qb vdd vss phase_logic
xdut inp inn outp outn ki1 ki0 p_only vcm ib phi_fb phi_rst snsd snsdb az tr trb vdd vss i_stage
cloadp outp 0 20f
cloadn outn 0 20f

* C4 starts with vc4 across the pair; every latch and the other floating capacitors as the cycle leaves them
.ic v(xph.x)=0 v(xph.xb)={vdd} v(tr)=0 v(trb)={vdd} v(q)=0 v(qb)={vdd} v(xph.m)=0 v(xph.mb)={vdd}
* the phase logic's delay chain and az as phi_sns low leaves them, and the toggle's NMOS stacks discharged:
* without the stacks every operating point here came from ngspice's transient fallback at slow_hot
.ic v(xph.snsb)={vdd} v(xph.sd2)=0 v(snsdb)={vdd} v(snsd)=0 v(az)={vdd}
.ic v(xph.tw1)=0 v(xph.tw2)=0 v(xph.tw3)=0 v(xph.tw4)=0
.ic v(xdut.cmc)=1.05
.ic v(xdut.xnet.bp)={1.5 + vc4/2} v(xdut.xnet.bn)={1.5 - vc4/2} v(xdut.sump)=1.5 v(xdut.sumn)=1.5
.ic v(xdut.xnet.ap)=1.5 v(xdut.xnet.an)=1.5
* C3 sections that a low ki code leaves on open switches; without these the operating point failed at sf_hot
.ic v(xdut.xnet.t1p)=1.5 v(xdut.xnet.t1n)=1.5 v(xdut.xnet.t2p)=1.5 v(xdut.xnet.t2n)=1.5
.ic v(xdut.xamp.csp)=1.5 v(xdut.xamp.csn)=1.5 v(xdut.xamp.csb1)=1.05 v(xdut.xamp.csb2)=1.05

.control
* step per cycle for each code
foreach code 0 1 2 3
  let k1v = floor($code/2)
  let k0v = $code - 2*k1v
  alterparam k1 = $&k1v
  alterparam k0 = $&k0v
  reset
  tran 5n 10u
  let vd = v(outp) - v(outn)
  meas tran va find vd at=3.95u
  meas tran vb find vd at=9.95u
  let stepmv = 1000*(vb - va)/3
  let ratio = 1000*(vb - va)/3/0.5
  echo "i_step_mv_$code = $&stepmv"
  echo "i_c3_c4_permil_$code = $&ratio"
end

* clamp, both signs
alterparam vc4 = 1.6
reset
tran 5n 6u
let vd = v(outp) - v(outn)
meas tran vcp find vd at=5.95u
echo "i_clamp_pos_v = $&vcp"
alterparam vc4 = -1.6
alterparam xstep = -0.5
reset
tran 5n 6u
let vd = v(outp) - v(outn)
meas tran vcn find vd at=5.95u
echo "i_clamp_neg_v = $&vcn"

* P-only mode holds the integrator at zero
alterparam pon = 1
alterparam vc4 = 0.5
alterparam xstep = 0.5
reset
tran 5n 6u
let vd = v(outp) - v(outn)
meas tran vpo find vd at=5.95u
let vpomv = 1000*vpo
echo "i_p_only_mv = $&vpomv"

* droop with zero input
alterparam pon = 0
alterparam vc4 = 0.5
alterparam xstep = 0
reset
tran 5n 12u
let vd = v(outp) - v(outn)
meas tran vd0 find vd at=1.95u
meas tran vd5 find vd at=11.95u
let droop = (vd0 - vd5)/(5*vd0)
let droopppm = 1e6*droop
let dcgain = 1/max(abs(droop), 1e-9)
echo "i_held_v = $&vd0"
echo "i_droop_ppm = $&droopppm"
echo "i_dc_gain = $&dcgain"
.endc
.end
