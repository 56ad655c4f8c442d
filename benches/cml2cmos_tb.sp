* cml2cmos testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
* The corner sets .temp, vdd and vcc, so the deck runs under signoff sim.

.include ../ip/cml2cmos.sp
.csparam vdd={vdd}

* supplies, with a 0 V ammeter per instance and one for the loads
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
viccc vcc vccc 0
viddc vdd vddc 0
viccd vcc vccd 0
viddd vdd vddd 0
vloads vdd vddl 0

* bias line, pulled to vss at 17 ns as the bias block does under pd
vccb vccb 0 {vcc}
iref vccb vbn dc 0 pwl(0 100u 17n 100u 17.1n 0)
xmref vbn vbn vss vss sg13_hv_nmos w=10u l=1u ng=2
vpd pd 0 dc {vdd} pwl(0 0 17n 0 17.1n {vdd})
xmpd vbn pd vss vss sg13_hv_nmos w=2u l=0.5u ng=1

* 2 GHz clock at collector level, 300 ohm source like a CML load
vckp ckp 0 dc {vcc} pulse({vcc-0.3} {vcc} 1n 20p 20p 230p 500p)
vckn ckn 0 dc {vcc} pulse({vcc} {vcc-0.3} 1n 20p 20p 230p 500p)
rckp ckp clkp 300
rckn ckn clkn 300
xclock clkp clkn ckout vbn vccc vddc vss cml2cmos

* 2 Gb/s data, 32 bits of PRBS7 (10000011000010100011110010001011)
vdp dp 0 dc {vcc}
+ pwl(0p {vcc} 1500p {vcc} 1520p {vcc-0.3} 4000p {vcc-0.3} 4020p {vcc}
+ 5000p {vcc} 5020p {vcc-0.3} 7000p {vcc-0.3} 7020p {vcc} 7500p {vcc}
+ 7520p {vcc-0.3} 8000p {vcc-0.3} 8020p {vcc} 8500p {vcc} 8520p {vcc-0.3}
+ 10000p {vcc-0.3} 10020p {vcc} 12000p {vcc} 12020p {vcc-0.3}
+ 13000p {vcc-0.3} 13020p {vcc} 13500p {vcc} 13520p {vcc-0.3}
+ 15000p {vcc-0.3} 15020p {vcc} 15500p {vcc} 15520p {vcc-0.3}
+ 16000p {vcc-0.3} 16020p {vcc})
vdn dn 0 dc {vcc}
+ pwl(0p {vcc-0.3} 1500p {vcc-0.3} 1520p {vcc} 4000p {vcc} 4020p {vcc-0.3}
+ 5000p {vcc-0.3} 5020p {vcc} 7000p {vcc} 7020p {vcc-0.3} 7500p {vcc-0.3}
+ 7520p {vcc} 8000p {vcc} 8020p {vcc-0.3} 8500p {vcc-0.3} 8520p {vcc}
+ 10000p {vcc} 10020p {vcc-0.3} 12000p {vcc-0.3} 12020p {vcc} 13000p {vcc}
+ 13020p {vcc-0.3} 13500p {vcc-0.3} 13520p {vcc} 15000p {vcc}
+ 15020p {vcc-0.3} 15500p {vcc-0.3} 15520p {vcc} 16000p {vcc}
+ 16020p {vcc-0.3})
rdp dp datp 300
rdn dn datn 300
xdata datp datn dout vbn vccd vddd vss cml2cmos

* load the clock output like the deserialiser clock input, xck1 driving ckn
xckload0 ckload ckout vss vss sg13_lv_nmos w=1.5u l=0.13u
xckload1 ckload ckout vddl vddl sg13_lv_pmos w=3u l=0.13u
* gates on ckn: the next buffer and nine retime flops
xckload2 vss ckload vss vss sg13_lv_nmos w=6u l=0.13u
xckload3 vddl ckload vddl vddl sg13_lv_pmos w=7u l=0.13u
* 100 um along the nine line inputs
cw_ckload ckload 0 10f
* 50 um of wire to the deserialiser
cw_ckout ckout 0 10f ; the lane's ck2cmos wire

* load the data output like one tspc flop input
xdload0 vss dout vss vss sg13_lv_nmos w=0.15u l=0.13u
xdload1 vddl dout vddl vddl sg13_lv_pmos w=0.3u l=0.13u
* 50 um of wire to the deserialiser
cw_dout dout 0 5f

.control
set num_threads=1
let failed = 0
let half = vdd/2

* name the thin-oxide nets and the drain-gate pairs inside the block
set local = ( ap an xp xn yp yn idle latch outb )
set pairfrom = ( an xp xn yp yn yn yn yp idle idle latch outb )
set pairto = ( ap ap an xp xn yp latch latch ap an idle yp )

* check the power-down state with both inputs at vcc
op
let vthin = 0
foreach inst xclock xdata
  foreach a $local
    let va = v({$inst}.$a)
    let vthin = max(vthin, max(abs(va), abs(v(vdd) - va)))
  end
  let k = 1
  while k <= 12
    set kk = "$&k"
    let vthin = max(vthin, abs(v({$inst}.$pairfrom[$kk]) - v({$inst}.$pairto[$kk])))
    let k = k + 1
  end
end
foreach a ckout dout ckload
  let vthin = max(vthin, max(abs(v($a)), abs(v(vdd) - v($a))))
end
let vthin = max(vthin, abs(v(ckout) - v(xclock.outb)))
let vthin = max(vthin, abs(v(dout) - v(xdata.outb)))
let vthin = max(vthin, abs(v(ckout) - v(ckload)))
set thin_op = "$&vthin"

* run both instances, then power down at 17 ns
tran 1p 24n

* measure the clock instance over eight cycles
let ncycle = 8
let dsum = 0
let rsum = 0
let fsum = 0
let k = 1
while k <= ncycle
  let edge = k + 4
  let tin_r = -1
  let tout_r = -1
  let tin_f = -1
  let tout_f = -1
  let tout_n = -1
  meas tran tin_r when v(clkp)=v(clkn) rise=$&edge
  meas tran tout_r when v(ckout)=$&half rise=1 td=$&tin_r
  meas tran tin_f when v(clkp)=v(clkn) fall=$&edge
  meas tran tout_f when v(ckout)=$&half fall=1 td=$&tin_f
  meas tran tout_n when v(ckout)=$&half rise=1 td=$&tout_f
  if min(min(min(tin_r, tout_r), min(tin_f, tout_f)), tout_n) < 0
    let failed = failed + 1
  end
  let rsum = rsum + tout_r - tin_r
  let fsum = fsum + tout_f - tin_f
  let dsum = dsum + (tout_f - tout_r)/(tout_n - tout_r)
  let k = k + 1
end
let clk_delay_rise_ps = 1e12*rsum/ncycle
let clk_delay_fall_ps = 1e12*fsum/ncycle
let clk_duty_pct = 100*dsum/ncycle

* measure the data instance edge by edge
let rmin = 1
let rmax = 0
let fmin = 1
let fmax = 0
let k = 1
while k <= 7
  let tin_r = -1
  let tout_r = -1
  let tin_f = -1
  let tout_f = -1
  meas tran tin_r when v(datp)=v(datn) rise=$&k
  meas tran tout_r when v(dout)=$&half rise=1 td=$&tin_r
  meas tran tin_f when v(datp)=v(datn) fall=$&k
  meas tran tout_f when v(dout)=$&half fall=1 td=$&tin_f
  if min(min(tin_r, tout_r), min(tin_f, tout_f)) < 0
    let failed = failed + 1
  end
  let rmin = min(rmin, tout_r - tin_r)
  let rmax = max(rmax, tout_r - tin_r)
  let fmin = min(fmin, tout_f - tin_f)
  let fmax = max(fmax, tout_f - tin_f)
  let k = k + 1
end
let data_delay_rise_ps = 1e12*(rmin + rmax)/2
let data_delay_fall_ps = 1e12*(fmin + fmax)/2
let data_jitter_pp_ps = 1e12*(max(rmax, fmax) - min(rmin, fmin))

* read supply currents of each instance
let icc_clk = -1
let idd_clk = -1
let icc_data = -1
let idd_data = -1
let icc_pd = -1
let idd_pd = -1
meas tran icc_clk avg i(viccc) from=5n to=15n
meas tran idd_clk avg i(viddc) from=5n to=15n
meas tran icc_data avg i(viccd) from=2n to=16n
meas tran idd_data avg i(viddd) from=2n to=16n
meas tran icc_pd avg i(viccc) from=22n to=24n
meas tran idd_pd avg i(viddc) from=22n to=24n
if min(min(icc_clk, idd_clk), min(icc_data, idd_data)) < 0
  let failed = failed + 1
end
let icc_ma = 1000*icc_clk
let idd_clk_ma = 1000*idd_clk
let icc_data_ma = 1000*icc_data
let idd_data_ma = 1000*idd_data
let icc_pd_ua = 1e6*icc_pd
let idd_pd_ua = 1e6*idd_pd

* find the largest voltage across any thin-oxide device, before and after 17 ns
let run = time lt 17e-9
let down = time gt 17e-9
let vrun = 0
let vdown = 0
foreach inst xclock xdata
  foreach a $local
    let va = v({$inst}.$a)
    let vv = max(abs(va), abs(v(vdd) - va))
    let vrun = max(vrun, vecmax(vv*run))
    let vdown = max(vdown, vecmax(vv*down))
  end
  let k = 1
  while k <= 12
    set kk = "$&k"
    let vv = abs(v({$inst}.$pairfrom[$kk]) - v({$inst}.$pairto[$kk]))
    let vrun = max(vrun, vecmax(vv*run))
    let vdown = max(vdown, vecmax(vv*down))
    let k = k + 1
  end
end
foreach a ckout dout ckload
  let vv = max(abs(v($a)), abs(v(vdd) - v($a)))
  let vrun = max(vrun, vecmax(vv*run))
  let vdown = max(vdown, vecmax(vv*down))
end
let vv = max(abs(v(ckout) - v(xclock.outb)), abs(v(ckout) - v(ckload)))
let vrun = max(vrun, vecmax(vv*run))
let vdown = max(vdown, vecmax(vv*down))
let vv = abs(v(dout) - v(xdata.outb))
let vrun = max(vrun, vecmax(vv*run))
let vdown = max(vdown, vecmax(vv*down))
let vdown = max(vdown, $thin_op)

echo "clk_delay_rise_ps = $&clk_delay_rise_ps"
echo "clk_delay_fall_ps = $&clk_delay_fall_ps"
echo "clk_duty_pct = $&clk_duty_pct"
echo "data_delay_rise_ps = $&data_delay_rise_ps"
echo "data_delay_fall_ps = $&data_delay_fall_ps"
echo "data_jitter_pp_ps = $&data_jitter_pp_ps"
echo "icc_ma = $&icc_ma"
echo "idd_clk_ma = $&idd_clk_ma"
echo "icc_data_ma = $&icc_data_ma"
echo "idd_data_ma = $&idd_data_ma"
echo "icc_pd_ua = $&icc_pd_ua"
echo "idd_pd_ua = $&idd_pd_ua"
echo "thin_max_v = $&vrun"
echo "thin_max_pd_v = $&vdown"
if failed > 0
  echo "cml2cmos_tb: $&failed measurements failed"
  quit 1
end
quit 0
.endc
.end
