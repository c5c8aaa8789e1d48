vcmi buffer loop gain, with the charge amplifier's reset network as its load
.include bench/clocks.inc

vdd vdd 0 {vdd}
vrl vrl 0 {vrail}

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

.option rshunt=1e12

.control
* in phi_rst with the summing nodes and electrodes on vcmi, and alone between resets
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