Loop gain of the three amplifiers with their CMFB, switches held static in each phase

* charge amplifier
.include bench/clocks.inc

* supplies and references
vdd vdd 0 {vdd}
vrl vrl 0 {vrail}
vcmi vcmi 0 {vrail/2}
vcm vcm 0 1.5
iib ib 0 10u
rib ib 0 10meg

* static phases, set per run by the select sources
vselfb selfb 0 0
vselrst selrst 0 0
vselsns selsns 0 0
vselpm selpm 0 0
vselcref selcref 0 0
bfb phi_fb 0 v=v(vdd)*v(selfb)
brst phi_rst 0 v=v(vdd)*v(selrst)
bsns phi_sns 0 v=v(vdd)*v(selsns)
bpm pmdrv 0 v=v(vrl)*v(selpm)
bcref crefdrv 0 v=v(vrl)*v(selcref)
rpm pmdrv pm 200
rcref crefdrv cref 200

* sensor at rest behind its pads
xpadp ep epb bench_pad
xpadn en enb bench_pad
xpadm pm pmb bench_pad
csenp epb pmb 3p
csenn enb pmb 3p

* charge amplifier leaves, every loop broken between the OTA drains and the taps
xcore sump sumn outp outn tapp tapn vcm ib phi_fb phi_rst vdd 0 ca_core
xnet ep en cref sump sumn tapp tapn vcmi phi_rst phi_sns vdd 0 ca_network
vinjp tapp outp dc 0 ac 0
vinjn tapn outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* sampling load of the next stages, changed per phase
cloadp tapp 0 3p
cloadn tapn 0 3p

* DC paths for the switched-capacitor nodes, open above 100 Hz
lsump sump vcmi 1e12
lsumn sumn vcmi 1e12
lep ep vcmi 1e12
len en vcmi 1e12
lgatep xcore.inm tapp 1e12
lgaten xcore.inp tapn 1e12
bcmfb cmfbdc 0 v=(v(tapp)+v(tapn))/2-v(vcm)+v(xcore.vbn)
lcmfb xcore.vcmfb cmfbdc 1e12

.option rshunt=1e12


* proportional stage and integrator

vss vss 0 0
vhi hi 0 {vdd}
bcp cap 0 v = '1.5'
rcp cap inp 1k
rcn cap inn 1k
ekp1 kp1 0 vdd 0 1
ekp0 kp0 0 vdd 0 1
eki1 ki1 0 vdd 0 1
eki0 ki0 0 vdd 0 1
vinjp_pi injp 0 dc 0 ac 0.5
vinjn_pi injn 0 dc 0 ac -0.5
vinjc_pi injc 0 dc 0 ac 1

* auto-zero holds phi_fb, transfer holds phi_tr
* every loop is broken at an amplifier input: inductors carry the operating point, capacitors the injection
* p_az_dm
iib1 ib1 0 10u
rib1 ib1 0 10meg
xamp1 g1p g1n o1p o1n cms1 cmg1 vcm ib1 hi 0 vdd vss ota_fc
xnet1 inp inn s1p s1n o1p o1n kp1 kp0 vcm hi 0 0 0 vdd vss p_network
cl1p o1p 0 20f
cl1n o1n 0 20f
lg1p o1n g1p 1g
lg1n o1p g1n 1g
ls1p o1p s1p 1g
ls1n o1n s1n 1g
bsv1 sv1 0 v = 'max(0.2, min(2.5, 1.0 + 50*((v(o1p) + v(o1n))/2 - 1.5)))'
ci1p injp g1p 1
ci1n injn g1n 1
vcs1 cms1 cmg1 0
lsv1 sv1 cmg1 1g
.nodeset v(xnet1.q)=0 v(xnet1.qb)=3

* p_az_cm
iib2 ib2 0 10u
rib2 ib2 0 10meg
xamp2 g2p g2n o2p o2n cms2 cmg2 vcm ib2 hi 0 vdd vss ota_fc
xnet2 inp inn s2p s2n o2p o2n kp1 kp0 vcm hi 0 0 0 vdd vss p_network
cl2p o2p 0 20f
cl2n o2n 0 20f
lg2p o2n g2p 1g
lg2n o2p g2n 1g
ls2p o2p s2p 1g
ls2n o2n s2n 1g
bsv2 sv2 0 v = 'max(0.2, min(2.5, 1.0 + 50*((v(o2p) + v(o2n))/2 - 1.5)))'
cs2p s2n g2p 1
cs2n s2p g2n 1
lsv2 sv2 cmg2 1g
lsm2 sv2 cms2 1g
ci2c injc cmg2 1
.nodeset v(xnet2.q)=0 v(xnet2.qb)=3

* p_tr_dm
iib3 ib3 0 10u
rib3 ib3 0 10meg
xamp3 g3p g3n o3p o3n cms3 cmg3 vcm ib3 0 0 vdd vss ota_fc
xnet3 inp inn s3p s3n o3p o3n kp1 kp0 vcm 0 0 0 hi vdd vss p_network
cl3p o3p 0 20f
cl3n o3n 0 20f
lg3p o3n g3p 1g
lg3n o3p g3n 1g
ls3p o3p s3p 1g
ls3n o3n s3n 1g
bsv3 sv3 0 v = 'max(0.2, min(2.5, 1.0 + 50*((v(o3p) + v(o3n))/2 - 1.5)))'
ci3p injp g3p 1
ci3n injn g3n 1
vcs3 cms3 cmg3 0
lsv3 sv3 cmg3 1g
.nodeset v(xnet3.q)=0 v(xnet3.qb)=3

* p_tr_cm
iib4 ib4 0 10u
rib4 ib4 0 10meg
xamp4 g4p g4n o4p o4n cms4 cmg4 vcm ib4 0 0 vdd vss ota_fc
xnet4 inp inn s4p s4n o4p o4n kp1 kp0 vcm 0 0 0 hi vdd vss p_network
cl4p o4p 0 20f
cl4n o4n 0 20f
lg4p o4n g4p 1g
lg4n o4p g4n 1g
ls4p o4p s4p 1g
ls4n o4n s4n 1g
bsv4 sv4 0 v = 'max(0.2, min(2.5, 1.0 + 50*((v(o4p) + v(o4n))/2 - 1.5)))'
cs4p s4n g4p 1
cs4n s4p g4n 1
lsv4 sv4 cmg4 1g
lsm4 sv4 cms4 1g
ci4c injc cmg4 1
.nodeset v(xnet4.q)=0 v(xnet4.qb)=3

* i_az_dm
iib5 ib5 0 10u
rib5 ib5 0 10meg
xamp5 g5p g5n o5p o5n cms5 cmg5 vcm ib5 hi 0 vdd vss ota_fc
xnet5 inp inn s5p s5n o5p o5n ki1 ki0 0 vcm hi 0 0 vdd vss i_network
cl5p o5p 0 20f
cl5n o5n 0 20f
lg5p o5n g5p 1g
lg5n o5p g5n 1g
ls5p o5p s5p 1g
ls5n o5n s5n 1g
bsv5 sv5 0 v = 'max(0.2, min(2.5, 1.0 + 50*((v(o5p) + v(o5n))/2 - 1.5)))'
ci5p injp g5p 1
ci5n injn g5n 1
vcs5 cms5 cmg5 0
lsv5 sv5 cmg5 1g

* i_az_cm
iib6 ib6 0 10u
rib6 ib6 0 10meg
xamp6 g6p g6n o6p o6n cms6 cmg6 vcm ib6 hi 0 vdd vss ota_fc
xnet6 inp inn s6p s6n o6p o6n ki1 ki0 0 vcm hi 0 0 vdd vss i_network
cl6p o6p 0 20f
cl6n o6n 0 20f
lg6p o6n g6p 1g
lg6n o6p g6n 1g
ls6p o6p s6p 1g
ls6n o6n s6n 1g
bsv6 sv6 0 v = 'max(0.2, min(2.5, 1.0 + 50*((v(o6p) + v(o6n))/2 - 1.5)))'
cs6p s6n g6p 1
cs6n s6p g6n 1
lsv6 sv6 cmg6 1g
lsm6 sv6 cms6 1g
ci6c injc cmg6 1

* i_tr_dm
iib7 ib7 0 10u
rib7 ib7 0 10meg
xamp7 g7p g7n o7p o7n cms7 cmg7 vcm ib7 0 0 vdd vss ota_fc
xnet7 inp inn s7p s7n o7p o7n ki1 ki0 0 vcm 0 0 hi vdd vss i_network
cl7p o7p 0 20f
cl7n o7n 0 20f
lg7p o7n g7p 1g
lg7n o7p g7n 1g
ls7p o7p s7p 1g
ls7n o7n s7n 1g
bsv7 sv7 0 v = 'max(0.2, min(2.5, 1.0 + 50*((v(o7p) + v(o7n))/2 - 1.5)))'
ci7p injp g7p 1
ci7n injn g7n 1
vcs7 cms7 cmg7 0
lsv7 sv7 cmg7 1g

* i_tr_cm
iib8 ib8 0 10u
rib8 ib8 0 10meg
xamp8 g8p g8n o8p o8n cms8 cmg8 vcm ib8 0 0 vdd vss ota_fc
xnet8 inp inn s8p s8n o8p o8n ki1 ki0 0 vcm 0 0 hi vdd vss i_network
cl8p o8p 0 20f
cl8n o8n 0 20f
lg8p o8n g8p 1g
lg8n o8p g8n 1g
ls8p o8p s8p 1g
ls8n o8n s8n 1g
bsv8 sv8 0 v = 'max(0.2, min(2.5, 1.0 + 50*((v(o8p) + v(o8n))/2 - 1.5)))'
cs8p s8n g8p 1
cs8n s8p g8n 1
lsv8 sv8 cmg8 1g
lsm8 sv8 cms8 1g
ci8c injc cmg8 1

* vcmi buffer, with the charge amplifier's reset network as its load
* Its feedback is internal, so the tap is driven instead and T = H/(1 - H) from the closed-loop H = vcmi/half.
ibuf_iref vdd ibuf 10u
rbuf_iref vdd ibuf 10meg
vbuf_ca bufca 0 1.5
xbuf ibuf bufca bufca bufca bufvcm bufvcmi vrl vdd 0 bias
vbuf_half xbuf.half 0 dc {vrail/2} ac 1
vbuf_rst bufrst 0 {vdd}
vbuf_out bufout 0 1.5
rbuf_cref vrl bufcref 200
rbuf_pm bufpm 0 200
xbufnet bufep bufen bufcref bufsump bufsumn bufout bufout bufvcmi bufrst 0 vdd 0 ca_network
* correlated-double-sampling capacitors of the core, to its output in unity gain
xbufcdsp bufsump bufout cap_cmim w=36.46u l=36.46u m=1
xbufcdsn bufsumn bufout cap_cmim w=36.46u l=36.46u m=1
xbufpadp bufep bufepb bench_pad
xbufpadn bufen bufenb bench_pad
xbufpadm bufpm bufpmb bench_pad
cbufsenp bufepb bufpmb 3p
cbufsenn bufenb bufpmb 3p

.control
* charge amplifier: reset, sense, hold
let worst_dm = 180
let worst_cm = 180
let phase = 0
while phase < 3
  * reset: unity gain, the P stage not yet sampling
  if phase = 0
    alter vselfb dc=0
    alter vselrst dc=1
    alter vselsns dc=0
    alter vselpm dc=0
    alter vselcref dc=1
    alter cloadp 0.1p
    alter cloadn 0.1p
  end
  * sense: the full sampling load
  if phase = 1
    alter vselrst dc=0
    alter vselsns dc=1
    alter vselpm dc=1
    alter vselcref dc=0
    alter cloadp 3p
    alter cloadn 3p
  end
  * hold: the output released by the next stages
  if phase = 2
    alter vselsns dc=0
    alter vselfb dc=1
    alter vselpm dc=0
    alter cloadp 0.1p
    alter cloadn 0.1p
  end
  let mode = 0
  while mode < 2
    if mode = 0
      alter @vinjn[acphase]=180
      alter @iinjn[acphase]=180
      let sign = -1
    else
      alter @vinjn[acphase]=0
      alter @iinjn[acphase]=0
      let sign = 1
    end

    * voltage injection
    alter @vinjp[acmag]=1
    alter @vinjn[acmag]=1
    alter @iinjp[acmag]=0
    alter @iinjn[acmag]=0
    ac dec 40 100 2g
    set vplot = $curplot
    let tv = -(v(outp)+sign*v(outn))/(v(tapp)+sign*v(tapn))

    * current injection
    alter @vinjp[acmag]=0
    alter @vinjn[acmag]=0
    alter @iinjp[acmag]=1
    alter @iinjn[acmag]=1
    ac dec 40 100 2g
    let iload = -(i(vinjp)+sign*i(vinjn))
    let idrv = 2 - iload
    let ti = idrv/iload
    let tv = {$vplot}.tv
    let t = (tv*ti-1)/(tv+ti+2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let f = real(frequency)

    * first fall through 0 dB, interpolated in log frequency
    let fu = 0
    let phu = 0
    let k = 1
    while k < length(tdb)
      if fu = 0
        if tdb[k-1] > 0
          if tdb[k] <= 0
            let x = tdb[k-1]/(tdb[k-1]-tdb[k])
            let fu = exp(ln(f[k-1])+x*(ln(f[k])-ln(f[k-1])))
            let phu = tph[k-1]+x*(tph[k]-tph[k-1])
          end
        end
      end
      let k = k + 1
    end
    if fu = 0
      echo "Error: no 0 dB crossing of the charge amplifier loop gain"
    end
    let pm = 180 + phu
    let fu_mhz = fu/1e6
    if phase = 0
      set phname = reset
    end
    if phase = 1
      set phname = sense
    end
    if phase = 2
      set phname = hold
    end
    if phase = 0
      if mode = 0
        let a0_db = tdb[0]
        echo "a0_ca_db = $&a0_db"
      end
    end
    if mode = 0
      echo "pm_ca_dm_{$phname}_deg = $&pm"
      echo "fu_ca_dm_{$phname}_mhz = $&fu_mhz"
      if pm < worst_dm
        let worst_dm = pm
      end
    else
      echo "pm_ca_cm_{$phname}_deg = $&pm"
      echo "fu_ca_cm_{$phname}_mhz = $&fu_mhz"
      if pm < worst_cm
        let worst_cm = pm
      end
    end
    let mode = mode + 1
  end
  let phase = phase + 1
end
echo "pm_ca_dm_deg = $&worst_dm"
echo "pm_ca_cm_deg = $&worst_cm"

* proportional stage and integrator: both phases, every code
set pmp = 180
set pmi = 180
foreach code 3 2 1 0
  let k1 = floor($code/2)
  let k0 = $code - 2*k1
  alter ekp1 gain = k1
  alter ekp0 gain = k0
  alter eki1 gain = k1
  alter eki0 gain = k0
  op
  ac dec 40 10k 3g
  let t = -(v(s1n) - v(s1p))/(v(g1p) - v(g1n))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0
  meas ac phu find tph when tdb=0
  let pm = 180 + phu
  let fumhz = fu/1e6
  echo "pm_p_az_dm_$code = $&pm"
  echo "ugf_p_az_dm_mhz_$code = $&fumhz"
  if pm < $pmp
    set pmp = "$&pm"
  end
  let t = -v(cms2)/v(cmg2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0
  meas ac phu find tph when tdb=0
  let pm = 180 + phu
  let fumhz = fu/1e6
  echo "pm_p_az_cm_$code = $&pm"
  echo "ugf_p_az_cm_mhz_$code = $&fumhz"
  if pm < $pmp
    set pmp = "$&pm"
  end
  let t = -(v(s3n) - v(s3p))/(v(g3p) - v(g3n))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0
  meas ac phu find tph when tdb=0
  let pm = 180 + phu
  let fumhz = fu/1e6
  echo "pm_p_tr_dm_$code = $&pm"
  echo "ugf_p_tr_dm_mhz_$code = $&fumhz"
  if pm < $pmp
    set pmp = "$&pm"
  end
  let t = -v(cms4)/v(cmg4)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0
  meas ac phu find tph when tdb=0
  let pm = 180 + phu
  let fumhz = fu/1e6
  echo "pm_p_tr_cm_$code = $&pm"
  echo "ugf_p_tr_cm_mhz_$code = $&fumhz"
  if pm < $pmp
    set pmp = "$&pm"
  end
  let t = -(v(s5n) - v(s5p))/(v(g5p) - v(g5n))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0
  meas ac phu find tph when tdb=0
  let pm = 180 + phu
  let fumhz = fu/1e6
  echo "pm_i_az_dm_$code = $&pm"
  echo "ugf_i_az_dm_mhz_$code = $&fumhz"
  if pm < $pmi
    set pmi = "$&pm"
  end
  let t = -v(cms6)/v(cmg6)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0
  meas ac phu find tph when tdb=0
  let pm = 180 + phu
  let fumhz = fu/1e6
  echo "pm_i_az_cm_$code = $&pm"
  echo "ugf_i_az_cm_mhz_$code = $&fumhz"
  if pm < $pmi
    set pmi = "$&pm"
  end
  let t = -(v(s7n) - v(s7p))/(v(g7p) - v(g7n))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0
  meas ac phu find tph when tdb=0
  let pm = 180 + phu
  let fumhz = fu/1e6
  echo "pm_i_tr_dm_$code = $&pm"
  echo "ugf_i_tr_dm_mhz_$code = $&fumhz"
  if pm < $pmi
    set pmi = "$&pm"
  end
  let t = -v(cms8)/v(cmg8)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0
  meas ac phu find tph when tdb=0
  let pm = 180 + phu
  let fumhz = fu/1e6
  echo "pm_i_tr_cm_$code = $&pm"
  echo "ugf_i_tr_cm_mhz_$code = $&fumhz"
  if pm < $pmi
    set pmi = "$&pm"
  end
end
echo "pm_p_deg = $pmp"
echo "pm_i_deg = $pmi"

* vcmi buffer: in phi_rst with the summing nodes and electrodes on vcmi, and alone between resets
set pmvcmi = 180
foreach state 0 1
  if $state = 1
    alter vbuf_rst dc=0
    set statename = idle
  else
    set statename = reset
  end
  ac dec 40 10 1g
  let h = v(bufvcmi)/v(xbuf.half)
  let t = h/(1 - h)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph when tdb=0 fall=1
  let pm = 180 + phu
  let fu_khz = fu/1e3
  let a0_db = tdb[0]
  echo "pm_vcmi_{$statename}_deg = $&pm"
  echo "fu_vcmi_{$statename}_khz = $&fu_khz"
  echo "a0_vcmi_{$statename}_db = $&a0_db"
  if pm < $pmvcmi
    set pmvcmi = "$&pm"
  end
end
echo "pm_vcmi_deg = $pmvcmi"
.endc
.end
