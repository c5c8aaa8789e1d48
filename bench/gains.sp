P and I stage gains per code, and the integral corner of every kp and ki code
.include spice/p_stage.spice
.include spice/i_stage.spice
.include bench/clocks.inc

.param xstep=0.1 kstep=3 k1=0 k0=0
* Every node gets 10 pS to ground: with 1 pS the P stage's operating point failed at slow_hot at this reltol. The
* leak takes about 80 ppm a cycle off the held charges, far below what the gains resolve.
.options reltol=1e-5 vntol=1e-8 rshunt=1e11

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 1.5
xclk phi_fb phi_rst phi_sns phi_tr phi_cmp bench_clocks vhi={vdd}
ek1 k1 0 vdd 0 {k1}
ek0 k0 0 vdd 0 {k0}
vponly p_only 0 0

* charge amplifier output: zero in phi_rst, the cycle's sample from phi_sns until the next phi_rst,
* stepping from 0 to xstep at cycle kstep
bx x 0 v = '(floor((time - 1.21u)/2u) > {kstep} - 0.5 ? {xstep} : 0)
+ * min(1, (time - 1.21u - 2u*floor((time - 1.21u)/2u))/100n)
+ * max(0, min(1, (1.8u - (time - 1.21u - 2u*floor((time - 1.21u)/2u)))/10n))'
bcp cap 0 v = '1.5 + v(x)/2'
bcn can 0 v = '1.5 - v(x)/2'

* one phase logic for both stages, as in the macro
xph phi_fb phi_rst phi_sns phi_tr snsd snsdb az tr trb q qb vdd vss phase_logic

* proportional stage
iibp ibp 0 10u
ribp ibp 0 10meg
rpp cap pinp 1k
rpn can pinn 1k
xpdut pinp pinn poutp poutn k1 k0 vcm ibp phi_fb phi_rst snsd snsdb az tr trb q qb vdd vss p_stage
cpp poutp 0 20f
cpn poutn 0 20f

* integrator
iibi ibi 0 10u
ribi ibi 0 10meg
rip cap iinp 1k
rin can iinn 1k
xidut iinp iinn ioutp ioutn k1 k0 p_only vcm ibi phi_fb phi_rst snsd snsdb az tr trb vdd vss i_stage
cip ioutp 0 20f
cin ioutn 0 20f

* every latch and floating capacitor as the cycle leaves it before phi_fb
.ic v(xph.x)=0 v(xph.xb)={vdd} v(tr)=0 v(trb)={vdd}
.ic v(q)=0 v(qb)={vdd} v(xph.m)=0 v(xph.mb)={vdd}
.ic v(xpdut.cmc)=1.05
.ic v(xpdut.xpos.aa)=1.5 v(xpdut.xneg.aa)=1.5 v(xpdut.xpos.ab)=1.5 v(xpdut.xneg.ab)=1.5
.ic v(xpdut.sump)=1.5 v(xpdut.sumn)=1.5
.ic v(xidut.cmc)=1.05
.ic v(xidut.xnet.bp)=1.5 v(xidut.xnet.bn)=1.5 v(xidut.sump)=1.5 v(xidut.sumn)=1.5
.ic v(xidut.xnet.ap)=1.5 v(xidut.xnet.an)=1.5
.ic v(xpdut.xamp.csp)=1.5 v(xpdut.xamp.csn)=1.5 v(xpdut.xamp.csb1)=1.05 v(xpdut.xamp.csb2)=1.05
.ic v(xidut.xamp.csp)=1.5 v(xidut.xamp.csn)=1.5 v(xidut.xamp.csb1)=1.05 v(xidut.xamp.csb2)=1.05

.control
* one run per code: the same code drives kp and ki
let kp = vector(4)
let ratio = vector(4)
foreach code 0 1 2 3
  let k1v = floor($code/2)
  let k0v = $code - 2*k1v
  alterparam k1 = $&k1v
  alterparam k0 = $&k0v
  reset
  tran 2n 10u
  let vp = v(poutp) - v(poutn)
  let vi = v(ioutp) - v(ioutn)
  meas tran pzero find vp at=5.95u
  meas tran psteady find vp at=9.95u
  meas tran ia find vi at=7.95u
  meas tran ib find vi at=9.95u
  let kp[$code] = (psteady - pzero)/0.1
  let ratio[$code] = (ib - ia)/0.1
  let kpv = kp[$code]
  let ratiov = 1000*ratio[$code]
  echo "kp_$code = $&kpv"
  echo "c3_c4_permil_$code = $&ratiov"
end

* corner w (C3/C4) fs / (2 pi Kp), with the comparator's nominal weight w = 1/4
foreach kcode 0 1 2 3
  foreach icode 0 1 2 3
    let corner = 0.25*ratio[$icode]*500e3/(2*pi*kp[$kcode])
    echo "corner_kp{$kcode}_ki{$icode}_hz = $&corner"
  end
end
.endc
.end
