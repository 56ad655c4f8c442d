* ctle testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_esd.lib
* The corner sets .temp, vdd and vcc, so the deck runs under signoff sim or signoff run.

.include ../ip/ctle.sp
.include ../ip/rx_term.sp
.include ../channel/line_card.sp

* sampler data pair as the ctle sees it
.subckt sampler_input dp dn vbn vcc vss
xq1 cn dp ep vss npn13G2 Nx=1
xq2 cp dn en vss npn13G2 Nx=1
xre1 ep tail vss rppd w=2u l=0.89u ; 150 ohm
xre2 en tail vss rppd w=2u l=0.89u ; 150 ohm
xrc1 vcc cn vss rppd w=1u l=0.9u ; 300 ohm
xrc2 vcc cp vss rppd w=1u l=0.9u ; 300 ohm
xtail tail vbn vss vss sg13_hv_nmos w=10u l=1u ng=1 m=10 ; 0.5 mA per side
.ends sampler_input

* termination, ctle and five samplers
.subckt receiver padp padn vtt outp outn cal vbn vcc vccl vdd vss
xterm padp padn vtt vcc vss rx_term
xctle padp padn outp outn cal vbn vccl vdd vss ctle
xs1 outp outn vbn vcc vss sampler_input
xs2 outp outn vbn vcc vss sampler_input
xs3 outp outn vbn vcc vss sampler_input
xs4 outp outn vbn vcc vss sampler_input
xs5 outp outn vbn vcc vss sampler_input
.ends receiver

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vicc vcc vccl 0
vidd vdd vddl 0
vcal cal 0 0
ibias vcc vbn 100u
xmb vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=1

* stimuli, each scaled by its own select
* Each select is set from the control block, so one deck carries every test.
vkprbs kprbs 0 0
vkpulse kpulse 0 0
vksine ksine 0 0
vpulse pulse 0 pwl(0 -0.4 500p -0.4 520p 0.4 562.5p 0.4 582.5p -0.4)
vsine sine 0 sin(0 1 500meg)
vprbs prbs 0 pwl(
+ 0p -0.4 575p -0.4 595p 0.4 637.5p 0.4 657.5p -0.4 950p -0.4 970p 0.4 1075p 0.4
+ 1095p -0.4 1325p -0.4 1345p 0.4 1387.5p 0.4 1407.5p -0.4 1450p -0.4 1470p 0.4 1512.5p 0.4
+ 1532.5p -0.4 1700p -0.4 1720p 0.4 1950p 0.4 1970p -0.4 2075p -0.4 2095p 0.4 2137.5p 0.4
+ 2157.5p -0.4 2325p -0.4 2345p 0.4 2387.5p 0.4 2407.5p -0.4 2450p -0.4 2470p 0.4 2575p 0.4
+ 2595p -0.4 2700p -0.4 2720p 0.4 2887.5p 0.4 2907.5p -0.4 2950p -0.4 2970p 0.4 3012.5p 0.4
+ 3032.5p -0.4 3075p -0.4 3095p 0.4 3137.5p 0.4 3157.5p -0.4 3262.5p -0.4 3282.5p 0.4 3575p 0.4
+ 3595p -0.4 3637.5p -0.4 3657.5p 0.4 3700p 0.4 3720p -0.4 3950p -0.4 3970p 0.4 4137.5p 0.4
+ 4157.5p -0.4 4325p -0.4 4345p 0.4 4387.5p 0.4 4407.5p -0.4 4512.5p -0.4 4532.5p 0.4 4575p 0.4
+ 4595p -0.4 4700p -0.4 4720p 0.4 4825p 0.4 4845p -0.4 4887.5p -0.4 4907.5p 0.4 5012.5p 0.4
+ 5032.5p -0.4 5075p -0.4 5095p 0.4 5137.5p 0.4 5157.5p -0.4 5200p -0.4 5220p 0.4 5325p 0.4
+ 5345p -0.4 5387.5p -0.4 5407.5p 0.4 5637.5p 0.4 5657.5p -0.4 5700p -0.4 5720p 0.4 5825p 0.4
+ 5845p -0.4 6012.5p -0.4 6032.5p 0.4 6137.5p 0.4 6157.5p -0.4 6200p -0.4 6220p 0.4 6262.5p 0.4
+ 6282.5p -0.4 6387.5p -0.4 6407.5p 0.4 6450p 0.4 6470p -0.4 6512.5p -0.4 6532.5p 0.4 6700p 0.4
+ 6720p -0.4 6762.5p -0.4 6782.5p 0.4 6950p 0.4 6970p -0.4 7075p -0.4 7095p 0.4 7200p 0.4
+ 7220p -0.4 7325p -0.4 7345p 0.4 7387.5p 0.4 7407.5p -0.4 7450p -0.4 7470p 0.4 7512.5p 0.4
+ 7532.5p -0.4 7575p -0.4 7595p 0.4 7637.5p 0.4 7657.5p -0.4 7700p -0.4 7720p 0.4
+ )
bsum sum 0 v = v(kprbs)*v(prbs) + v(kpulse)*v(pulse) + v(ksine)*v(sine)
vac sig sum dc 0 ac 1

* drive the pads directly, 50 ohm about vtt
* The sources ride on the receiver's own vtt, so no DC flows into its divider.
bsrcp_a srcp_a vtt_a v = v(sig)
bsrcn_a srcn_a vtt_a v = -v(sig)
rsrcp_a srcp_a padp_a 50
rsrcn_a srcn_a padn_a 50
cpadp_a padp_a 0 150f
cpadn_a padn_a 0 150f
xa padp_a padn_a vtt_a outp_a outn_a cal vbn vcc vccl vddl 0 receiver

* drive the same receiver through the channel
bsrcp_c srcp_c vtt_c v = v(sig)
bsrcn_c srcn_c vtt_c v = -v(sig)
rsrcp_c srcp_c txp_c 50
rsrcn_c srcn_c txn_c 50
xchannel txp_c txn_c padp_c padn_c 0 line_card
xc padp_c padn_c vtt_c outp_c outn_c cal vbn vcc vcc vdd 0 receiver

.control
set num_threads=1

* read the bias point in both modes
echo "ctle_tb: operating point"
op
let out_cm_v = (v(outp_a)+v(outn_a))/2
let icc_ma = 1000*i(vicc)
let idd_ua = 1e6*i(vidd)
let vtt_v = v(vtt_a)
let vdd_v = v(vdd)
set vdd_level = "$&vdd_v"
set cm_normal = "$&out_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "icc_ma = $&icc_ma"
echo "idd_ua = $&idd_ua"
echo "vtt_v = $&vtt_v"
alter vcal dc = $vdd_level
op
let cm_cal = (v(outp_a)+v(outn_a))/2
let cal_cm_shift_mv = 1000*(cm_cal - $cm_normal)
let icc_cal_ma = 1000*i(vicc)
echo "cal_cm_shift_mv = $&cal_cm_shift_mv"
echo "icc_cal_ma = $&icc_cal_ma"
alter vcal dc = 0

* measure gain and peaking from pad to output
echo "ctle_tb: ac"
ac dec 50 10meg 40g
let hdb = db((v(outp_a)-v(outn_a))/(v(padp_a)-v(padn_a)))
let dc_gain_db = -1e30
let gain_8g_db = -1e30
let gain_500m_db = -1e30
let peak_freq = -1e30
meas ac dc_gain_db find hdb at=10meg
meas ac gain_8g_db find hdb at=8g
meas ac gain_500m_db find hdb at=500meg
meas ac peak_freq max_at hdb
if (dc_gain_db < -1e29) | (gain_8g_db < -1e29) | (gain_500m_db < -1e29) | (peak_freq < -1e29)
  echo "ctle_tb: ac measure failed"
  quit 1
end
let peaking_db = gain_8g_db - dc_gain_db
let peak_freq_ghz = peak_freq/1e9
echo "dc_gain_db = $&dc_gain_db"
echo "gain_8g_db = $&gain_8g_db"
echo "peaking_db = $&peaking_db"
echo "peak_freq_ghz = $&peak_freq_ghz"
let ksine_v = 0.3/exp(gain_500m_db/20*ln(10))
set ksine_level = "$&ksine_v"
set gain_500m = "$&gain_500m_db"

* run PRBS7 at 800 mVppd straight into the pads
echo "ctle_tb: PRBS7, cal low"
alter vkprbs dc = 1
tran 1p 8.3n 0 2p
let vbc_p = v(padp_a)-v(outn_a)
let vbc_n = v(padn_a)-v(outp_a)
let out_a = v(outp_a)-v(outn_a)
let vbc_p_max = -1e30
let vbc_n_max = -1e30
let tail_p_min = -1e30
let tail_n_min = -1e30
let out_max = -1e30
let out_min = -1e30
meas tran vbc_p_max max vbc_p
meas tran vbc_n_max max vbc_n
meas tran tail_p_min min v(xa.xctle.t1)
meas tran tail_n_min min v(xa.xctle.t2)
meas tran out_max max out_a
meas tran out_min min out_a
if (vbc_p_max < -1e29) | (vbc_n_max < -1e29) | (tail_p_min < -1e29) | (tail_n_min < -1e29) | (out_max < -1e29) | (out_min < -1e29)
  echo "ctle_tb: PRBS7 measure failed"
  quit 1
end
let vbc_signal = max(vbc_p_max, vbc_n_max)
let tail_signal = min(tail_p_min, tail_n_min)
set vbc_normal = "$&vbc_signal"
set tail_normal = "$&tail_signal"
let out_max_mv = 1000*out_max
let out_min_mv = 1000*out_min
echo "out_max_mv = $&out_max_mv"
echo "out_min_mv = $&out_min_mv"

* repeat under cal, where the dummy pair carries the current
echo "ctle_tb: PRBS7, cal high"
alter vcal dc = $vdd_level
tran 1p 8.3n 0 2p
let residual_a = v(outp_a)-v(outn_a)
let residual_c = v(outp_c)-v(outn_c)
let vbc_p = v(xa.xctle.mid)-v(outn_a)
let vbc_n = v(xa.xctle.mid)-v(outp_a)
let res_max = -1e30
let res_min = -1e30
let res_chan_max = -1e30
let res_chan_min = -1e30
let vbc_p_max = -1e30
let vbc_n_max = -1e30
let tail_p_min = -1e30
let tail_n_min = -1e30
meas tran res_max max residual_a from=0.5n to=8.3n
meas tran res_min min residual_a from=0.5n to=8.3n
meas tran res_chan_max max residual_c from=0.5n to=8.3n
meas tran res_chan_min min residual_c from=0.5n to=8.3n
meas tran vbc_p_max max vbc_p
meas tran vbc_n_max max vbc_n
meas tran tail_p_min min v(xa.xctle.t1)
meas tran tail_n_min min v(xa.xctle.t2)
if (res_max < -1e29) | (res_min < -1e29) | (res_chan_max < -1e29) | (res_chan_min < -1e29) | (vbc_p_max < -1e29) | (vbc_n_max < -1e29) | (tail_p_min < -1e29) | (tail_n_min < -1e29)
  echo "ctle_tb: cal measure failed"
  quit 1
end
let cal_residual_mv = 1000*max(abs(res_max), abs(res_min))
let cal_residual_chan_mv = 1000*max(abs(res_chan_max), abs(res_chan_min))
echo "cal_residual_mv = $&cal_residual_mv"
echo "cal_residual_chan_mv = $&cal_residual_chan_mv"

* take the worst stack margins over both modes
let vbc_max_v = max($vbc_normal, max(vbc_p_max, vbc_n_max))
let vtail_min_v = min($tail_normal, min(tail_p_min, tail_n_min))
echo "vbc_max_v = $&vbc_max_v"
echo "vtail_min_v = $&vtail_min_v"
alter vcal dc = 0
alter vkprbs dc = 0

* size a 500 MHz sine for 600 mVppd out and read its harmonics
* The first run finds the large-signal gain, and the second is scaled by it to land on 600 mVppd.
echo "ctle_tb: linearity"
foreach pass 1 2
  alter vksine dc = $ksine_level
  tran 2p 5n 1n
  let out_pp = -1e30
  meas tran out_pp pp v(outp_a)
  if out_pp < -1e29
    echo "ctle_tb: sine run failed"
    quit 1
  end
  linearize v(outp_a) v(outn_a) v(padp_a) v(padn_a)
  let w = 2*pi*500e6
  let vo = v(outp_a)-v(outn_a)
  let vi = v(padp_a)-v(padn_a)
  let h1 = 2*sqrt(mean(vo*cos(w*time))^2 + mean(vo*sin(w*time))^2)
  let hin = 2*sqrt(mean(vi*cos(w*time))^2 + mean(vi*sin(w*time))^2)
  let ksine_v = $ksine_level*0.3/h1
  set ksine_level = "$&ksine_v"
end
let hsum = 0
foreach k 2 3 4 5
  let hk = 2*sqrt(mean(vo*cos($k*w*time))^2 + mean(vo*sin($k*w*time))^2)
  let hsum = hsum + hk^2
end
let lin_out_mvppd = 2000*h1
let lin_in_mvppd = 2000*hin
let thd_pct = 100*sqrt(hsum)/h1
let compression_db = db(h1/hin) - $gain_500m
echo "lin_in_mvppd = $&lin_in_mvppd"
echo "lin_out_mvppd = $&lin_out_mvppd"
echo "thd_pct = $&thd_pct"
echo "compression_db = $&compression_db"
alter vksine dc = 0

* send one 62.5 ps bit from a long run of zeros
echo "ctle_tb: pulse"
alter vkpulse dc = 1
tran 1p 1.6n
let out_a = v(outp_a)-v(outn_a)
let out_a = out_a - out_a[0]
let pad_a = v(padp_a)-v(padn_a)
let pad_a = pad_a - pad_a[0]
let out_c = v(outp_c)-v(outn_c)
let out_c = out_c - out_c[0]
let pad_c = v(padp_c)-v(padn_c)
let pad_c = pad_c - pad_c[0]
let pad_rise = -1e30
let pad_fall = -1e30
let peak_a = -1e30
let tpeak_a = -1e30
let tpad_c = -1e30
let peak_c = -1e30
let tpeak_c = -1e30
meas tran pad_rise when pad_a=0.4 rise=1
meas tran pad_fall when pad_a=0.4 fall=1
meas tran peak_a max out_a
meas tran tpeak_a max_at out_a
meas tran tpad_c max_at pad_c
meas tran peak_c max out_c
meas tran tpeak_c max_at out_c
if (pad_rise < -1e29) | (pad_fall < -1e29) | (peak_a < -1e29) | (tpeak_a < -1e29) | (tpad_c < -1e29) | (peak_c < -1e29) | (tpeak_c < -1e29)
  echo "ctle_tb: pulse measure failed"
  quit 1
end

* The direct delay is taken from the middle of the bit at the pads, the channel one from the pad peak.
let pulse_peak_mv = 1000*peak_a
let pulse_delay_ps = 1e12*(tpeak_a - (pad_rise + pad_fall)/2)
let chan_pulse_peak_mv = 1000*peak_c
let chan_pulse_delay_ps = 1e12*(tpeak_c - tpad_c)
echo "pulse_peak_mv = $&pulse_peak_mv"
echo "pulse_delay_ps = $&pulse_delay_ps"
echo "chan_pulse_peak_mv = $&chan_pulse_peak_mv"
echo "chan_pulse_delay_ps = $&chan_pulse_delay_ps"

* read the cursors at one UI spacing around each peak
let at_pre2_a = tpeak_a - 125e-12
let at_pre2_c = tpeak_c - 125e-12
let at_pre1_a = tpeak_a - 62.5e-12
let at_pre1_c = tpeak_c - 62.5e-12
let at_post1_a = tpeak_a + 62.5e-12
let at_post1_c = tpeak_c + 62.5e-12
let at_post2_a = tpeak_a + 125e-12
let at_post2_c = tpeak_c + 125e-12
let at_post3_a = tpeak_a + 187.5e-12
let at_post3_c = tpeak_c + 187.5e-12
let pre2_a = -1e30
let pre2_c = -1e30
let pre1_a = -1e30
let pre1_c = -1e30
let post1_a = -1e30
let post1_c = -1e30
let post2_a = -1e30
let post2_c = -1e30
let post3_a = -1e30
let post3_c = -1e30
meas tran pre2_a find out_a at=$&at_pre2_a
meas tran pre2_c find out_c at=$&at_pre2_c
meas tran pre1_a find out_a at=$&at_pre1_a
meas tran pre1_c find out_c at=$&at_pre1_c
meas tran post1_a find out_a at=$&at_post1_a
meas tran post1_c find out_c at=$&at_post1_c
meas tran post2_a find out_a at=$&at_post2_a
meas tran post2_c find out_c at=$&at_post2_c
meas tran post3_a find out_a at=$&at_post3_a
meas tran post3_c find out_c at=$&at_post3_c
if (pre2_a < -1e29) | (pre2_c < -1e29) | (pre1_a < -1e29) | (pre1_c < -1e29) | (post1_a < -1e29) | (post1_c < -1e29) | (post2_a < -1e29) | (post2_c < -1e29) | (post3_a < -1e29) | (post3_c < -1e29)
  echo "ctle_tb: cursor measure failed"
  quit 1
end
let pulse_pre2_mv = 1000*pre2_a
echo "pulse_pre2_mv = $&pulse_pre2_mv"
let pulse_pre1_mv = 1000*pre1_a
echo "pulse_pre1_mv = $&pulse_pre1_mv"
let pulse_post1_mv = 1000*post1_a
echo "pulse_post1_mv = $&pulse_post1_mv"
let pulse_post2_mv = 1000*post2_a
echo "pulse_post2_mv = $&pulse_post2_mv"
let pulse_post3_mv = 1000*post3_a
echo "pulse_post3_mv = $&pulse_post3_mv"
let chan_pulse_pre2_mv = 1000*pre2_c
echo "chan_pulse_pre2_mv = $&chan_pulse_pre2_mv"
let chan_pulse_pre1_mv = 1000*pre1_c
echo "chan_pulse_pre1_mv = $&chan_pulse_pre1_mv"
let chan_pulse_post1_mv = 1000*post1_c
echo "chan_pulse_post1_mv = $&chan_pulse_post1_mv"
let chan_pulse_post2_mv = 1000*post2_c
echo "chan_pulse_post2_mv = $&chan_pulse_post2_mv"
let chan_pulse_post3_mv = 1000*post3_c
echo "chan_pulse_post3_mv = $&chan_pulse_post3_mv"
echo "ctle_tb: done"
.endc
.end
