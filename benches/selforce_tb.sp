* selforce testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
* The corner sets .temp, vdd and vcc, so the deck runs under signoff sim or signoff run.

.include ../ip/dfe_core.sp
.include ../ip/sampler_dac.sp
.include ../ip/sel_force.sp
.include ../ip/bias.sp

* CML stage with the 260 ohm loads of a mux output
.subckt cml_source inp inn outp outn vbn vcc vss
xq1 outn inp tail vss npn13G2 Nx=1
xq2 outp inn tail vss npn13G2 Nx=1
xr1 vcc outp vss rppd w=2u l=1.736u
xr2 vcc outn vss rppd w=2u l=1.736u
xmt tail vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=10
cw_p outp vss 20f
cw_n outn vss 20f
.ends cml_source

* CMOS buffer that drives a VDD-level control pin
.subckt control_buffer in out vdd vss
xm1p mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm1n mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2p out mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm2n out mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
cw out vss 10f
.ends control_buffer

* ramp the supplies from zero, VDD after vcc
vcc vcc 0 pwl(0 0 10n {vcc})
vdd vdd 0 pwl(0 0 2n 0 12n {vdd})
vpd pd 0 0
iref vcc iref pwl(0 0 10n 50u)
xbias iref pd vbn vcc vdd 0 bias

* clock the samplers at 1 GHz, at follower level through 50 ohm
* Each side swings 300 mV as a sine and a sixth of its third harmonic. Linear edges of 20 ps
* (at 10 and 4 ps steps) and of 40 ps, and an 8 GHz clock of this shape at a 10 ps step, each sent the
* demux load's npn thermal node to NaN at a clock edge. The samplers only pass static levels
* here. ckp rises at 0.25 ns in every ns, so every level below is read a quarter period from an edge.
vckcm ckcm 0 pwl(0 0 10n {vcc-1.05})
vckp1 cksp mid_p sin(0 0.173205 1e9 0 0 -90)
vckp3 mid_p ckcm sin(0 0.028868 3e9 0 0 -270)
vckn1 cksn mid_n sin(0 -0.173205 1e9 0 0 -90)
vckn3 mid_n ckcm sin(0 -0.028868 3e9 0 0 -270)
rckp cksp ckp 50
rckn cksn ckn 50

* data at the CTLE's output level through 50 ohm
* Sampler a decides against -80 mV and b against +80 mV, so a holds 1 and b holds 0 at zero input.
* The input drops to -200 mV from 55 to 62 ns, which flips a while a is forced, and rises to
* +200 mV from 115 to 122 ns, which flips b while b is forced.
vdcm dcm 0 pwl(0 0 10n {vcc-0.2})
vdp dsp dcm pwl(0 0 55n 0 55.02n -0.1 62n -0.1 62.02n 0 115n 0 115.02n 0.1 122n 0.1 122.02n 0)
edn dsn dcm dsp dcm -1
rdp dsp dp 50
rdn dsn dn 50

* tap code 40 on both DACs, lowering a's threshold and raising b's
xdac_a sum_ap sum_an 0 0 0 vdd 0 vdd 0 vdd 0 0 0 0 0 0 vbn vdd 0 sampler_dac mon=0
xdac_b sum_bp sum_bn 0 0 0 vdd 0 vdd 0 0 0 0 0 0 0 0 vbn vdd 0 sampler_dac mon=0

* drive the live select at mux output level, high sp picks a
* It picks b, a from 30 to 40 ns, b again until 100 ns and a after that, and it toggles
* every 4 ns while each override holds.
vsp ssp 0 pwl(0 0 10n {vcc-0.3} 30n {vcc-0.3} 30.02n {vcc} 40n {vcc} 40.02n {vcc-0.3}
+ 68n {vcc-0.3} 68.02n {vcc} 72n {vcc} 72.02n {vcc-0.3} 76n {vcc-0.3} 76.02n {vcc} 80n {vcc} 80.02n {vcc-0.3}
+ 100n {vcc-0.3} 100.02n {vcc}
+ 128n {vcc} 128.02n {vcc-0.3} 132n {vcc-0.3} 132.02n {vcc} 136n {vcc} 136.02n {vcc-0.3} 140n {vcc-0.3} 140.02n {vcc})
vsn ssn 0 pwl(0 0 10n {vcc} 30n {vcc} 30.02n {vcc-0.3} 40n {vcc-0.3} 40.02n {vcc}
+ 68n {vcc} 68.02n {vcc-0.3} 72n {vcc-0.3} 72.02n {vcc} 76n {vcc} 76.02n {vcc-0.3} 80n {vcc-0.3} 80.02n {vcc}
+ 100n {vcc} 100.02n {vcc-0.3}
+ 128n {vcc-0.3} 128.02n {vcc} 132n {vcc} 132.02n {vcc-0.3} 136n {vcc-0.3} 136.02n {vcc} 140n {vcc} 140.02n {vcc-0.3})
rsp ssp drv_sp 50
rsn ssn drv_sn 50
xsource_s drv_sp drv_sn sp sn vbn vcc 0 cml_source

* force a from 45 to 85 ns and b from 105 to 145 ns
vforce force_in 0 pwl(0 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0 105n 0 105.1n {vdd} 145n {vdd} 145.1n 0)
vvalue value_in 0 pwl(0 0 20n 0 20.1n {vdd} 95n {vdd} 95.1n 0)
xbuf_force force_in force vdd 0 control_buffer
xbuf_value value_in value vdd 0 control_buffer

xdut dp dn ckp ckn sp sn yp yn ap an bp bn sum_ap sum_an sum_bp sum_bn force_a force_b vbn vcc 0 dfe_core
xforce force value force_a force_b vbn vcc vdd 0 sel_force

* wire to the demux and the other mux, 200 um
cw_yp yp 0 20f
cw_yn yn 0 20f

* load the output with the other mux's select followers and select pair
xqlp vcc yp lfp 0 npn13G2 Nx=1
xqln vcc yn lfn 0 npn13G2 Nx=1
xmlp lfp vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=2
xmln lfn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=2
xqlsa lsa lfp lst 0 npn13G2 Nx=1
xqlsb lsb lfn lst 0 npn13G2 Nx=1
xmlst lst vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10
xrlsa vcc lsa 0 rppd w=2u l=1.736u
xrlsb vcc lsb 0 rppd w=2u l=1.736u

* load it with a demux14 input pair
xqdp ddn yp dt 0 npn13G2 Nx=1
xqdn ddp yn dt 0 npn13G2 Nx=1
xrdp vcc ddp 0 rppd w=2u l=2.045u
xrdn vcc ddn 0 rppd w=2u l=2.045u
xmdt dt vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10

.control
set num_threads=1
echo "selforce_tb: power-up and both overrides, 160 ns"
save yp yn ap an bp bn force vbn vcc vdd force_a force_b xdut.follow_p xdut.follow_n xdut.pass_a xdut.pass_b
+ xforce.shift_a_n xforce.shift_b_n xforce.drive_a xforce.drive_b

* integrate with gear at a tight relative tolerance
* The trapezoidal rule collapsed its timestep at a select edge at ss_hot with the first override design.
* On the extracted core Gear at the default tolerance collapsed its step in the demux load pair at
* ss_hot and ff_cold, and a 5 ps step did not finish in 10 minutes.
option method=gear
option reltol=1e-4
tran 5p 160n 0 10p uic
if maximum(time) lt 159.9e-9
  echo "selforce_tb: the transient stopped early"
  quit 1
end

let out = v(yp) - v(yn)
let failed = 0
let vdd_end = -1
meas tran vdd_end find v(vdd) at=159n
let vhalf = vdd_end/2
if vdd_end lt 0
  let failed = 1
end

* check the power-up with force low
echo "selforce_tb: power-up"
let fmax = abs(v(force_a))
let fmax = fmax + (abs(v(force_b)) - fmax)*(abs(v(force_b)) gt fmax)
let pu_end = -1
let pu_peak = -1
meas tran pu_end find fmax at=12n
meas tran pu_peak max fmax from=0 to=44n
if pu_end lt -0.5 or pu_peak lt -0.5
  let failed = 1
end

* check that the live select steers the output before the first force
echo "selforce_tb: live select"
let early_a = 0
let early_b = 0
meas tran early_a find out at=39n
meas tran early_b find out at=44.5n
if early_b gt -0.1 or early_a lt 0.1
  echo "selforce_tb: the live select does not steer the output"
  let failed = 1
end

* take the normal levels once the bias has settled, b after the first release and a after the second
let live_b = 0
let live_a = 0
meas tran live_b find out at=99n
meas tran live_a find out at=159n
let normal = abs(live_a)
let normal = normal + (abs(live_b) - normal)*(abs(live_b) lt normal)
if live_b gt -0.1 or live_a lt 0.1
  echo "selforce_tb: the output did not return to the live select"
  let failed = 1
end

* force a while the live select picks b
echo "selforce_tb: force a"
let tf = -1
let to = -1
let forced_hi = 0
let forced_lo = 0
let fmargin = -1
let vbc = -9
meas tran forced_hi find out at=54n
meas tran forced_lo find out at=61n
let level = 0.9*forced_hi
meas tran tf when v(force)=$&vhalf rise=1 td=44n
meas tran to when out=$&level rise=1 td=44n
let take_a = to - tf
let fm = v(force_a) - v(xdut.follow_n)
meas tran fmargin find fm at=54n
let vb = v(force_a) - v(xdut.pass_a)
meas tran vbc find vb at=54n
let shift = -1
meas tran shift find v(xforce.shift_a_n) at=54n
let shift_a = shift
let swing_a = abs(forced_hi)
let swing_a = swing_a + (abs(forced_lo) - swing_a)*(abs(forced_lo) lt swing_a)
let margin_a = fmargin
let vbc_a = vbc
if tf lt 0 or to lt 0 or fmargin lt 0 or vbc lt -5 or shift lt -0.5 or forced_hi lt 0.1 or forced_lo gt -0.1
  echo "selforce_tb: the force of a did not take the output"
  let failed = 1
end

* toggle the live select under the force of a
let left_max = -9
let left_min = -9
let left_on = -9
let left_off = -9
meas tran left_max max out from=66n to=84n
meas tran left_min min out from=66n to=84n
meas tran left_on find out at=71.9n
meas tran left_off find out at=75.9n
let peak_a = left_max - left_min
let left_a = abs(left_on - left_off)
if left_max lt -5 or left_min lt -5 or left_on lt -5 or left_off lt -5
  let failed = 1
end

* release a, the output returns to b
let tr = -1
let tb = -1
let level = 0.9*live_b
meas tran tr when v(force)=$&vhalf fall=1 td=84n
meas tran tb when out=$&level fall=1 td=84n
let release_a = tb - tr
if tr lt 0 or tb lt 0
  echo "selforce_tb: the output did not return from the force of a"
  let failed = 1
end

* force b while the live select picks a
echo "selforce_tb: force b"
let tf = -1
let to = -1
let forced_hi = 0
let forced_lo = 0
let fmargin = -1
let vbc = -9
meas tran forced_lo find out at=114n
meas tran forced_hi find out at=121n
let level = 0.9*forced_lo
meas tran tf when v(force)=$&vhalf rise=1 td=104n
meas tran to when out=$&level fall=1 td=104n
let take_b = to - tf
let fm = v(force_b) - v(xdut.follow_p)
meas tran fmargin find fm at=114n
let vb = v(force_b) - v(xdut.pass_b)
meas tran vbc find vb at=114n
let shift = -1
meas tran shift find v(xforce.shift_b_n) at=114n
let shift_b = shift
let swing_b = abs(forced_hi)
let swing_b = swing_b + (abs(forced_lo) - swing_b)*(abs(forced_lo) lt swing_b)
let margin_b = fmargin
let vbc_b = vbc
if tf lt 0 or to lt 0 or fmargin lt 0 or vbc lt -5 or shift lt -0.5 or forced_hi lt 0.1 or forced_lo gt -0.1
  echo "selforce_tb: the force of b did not take the output"
  let failed = 1
end

* toggle the live select under the force of b
let left_max = -9
let left_min = -9
let left_on = -9
let left_off = -9
meas tran left_max max out from=126n to=144n
meas tran left_min min out from=126n to=144n
meas tran left_on find out at=135.9n
meas tran left_off find out at=131.9n
let peak_b = left_max - left_min
let left_b = abs(left_on - left_off)
if left_max lt -5 or left_min lt -5 or left_on lt -5 or left_off lt -5
  let failed = 1
end

* release b, the output returns to a
let tr = -1
let tb = -1
let level = 0.9*live_a
meas tran tr when v(force)=$&vhalf fall=1 td=144n
meas tran tb when out=$&level rise=1 td=144n
let release_b = tb - tr
if tr lt 0 or tb lt 0
  echo "selforce_tb: the output did not return from the force of b"
  let failed = 1
end

if failed gt 0
  echo "selforce_tb: a measure failed"
  quit 1
end

* take the worst of both cases
let forced_swing_mv = 1e3*(swing_a + (swing_b - swing_a)*(swing_b lt swing_a))
let normal_swing_mv = 1e3*normal
let forced_to_normal = forced_swing_mv/normal_swing_mv
let takeover_ns = 1e9*(take_a + (take_b - take_a)*(take_b gt take_a))
let release_ns = 1e9*(release_a + (release_b - release_a)*(release_b gt release_a))
let leftover_mv = 1e3*(left_a + (left_b - left_a)*(left_b gt left_a))
let leftover_peak_mv = 1e3*(peak_a + (peak_b - peak_a)*(peak_b gt peak_a))
let force_margin_mv = 1e3*(margin_a + (margin_b - margin_a)*(margin_b lt margin_a))
let override_vbc_mv = 1e3*(vbc_a + (vbc_b - vbc_a)*(vbc_b gt vbc_a))
let shifter_low_mv = 1e3*(shift_a + (shift_b - shift_a)*(shift_b gt shift_a))
let powerup_force_mv = 1e3*pu_end
let powerup_force_peak_mv = 1e3*pu_peak
echo "forced_swing_mv = $&forced_swing_mv"
echo "normal_swing_mv = $&normal_swing_mv"
echo "forced_to_normal = $&forced_to_normal"
echo "takeover_ns = $&takeover_ns"
echo "release_ns = $&release_ns"
echo "leftover_mv = $&leftover_mv"
echo "leftover_peak_mv = $&leftover_peak_mv"
echo "force_margin_mv = $&force_margin_mv"
echo "override_vbc_mv = $&override_vbc_mv"
echo "shifter_low_mv = $&shifter_low_mv"
echo "powerup_force_mv = $&powerup_force_mv"
echo "powerup_force_peak_mv = $&powerup_force_peak_mv"
quit 0
.endc
.end
