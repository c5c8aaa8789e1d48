Charge amplifier loop gain, differential and common mode, in reset, sense and hold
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
.endc
.end
