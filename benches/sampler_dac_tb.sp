* sampler DAC steps and ranges
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
* The corner sets .temp, vdd and vcc, so the deck runs under signoff sim or signoff run.
.include ../ip/sampler.sp
.include ../ip/sampler_dac.sp

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibias vcc vbn 100u
xmbias vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2

* static clocks at follower level, master tracking
vckp cksp 0 {vcc-1.2}
vckn cksn 0 {vcc-0.9}
rckp cksp ckp 50
rckn cksn ckn 50

* differential input at collector level
vdiff vd 0 0
bdp dsp 0 v = {vcc-0.2} + v(vd)/2
bdn dsn 0 v = {vcc-0.2} - v(vd)/2
rdp dsp dp 50
rdn dsn dn 50

* data sampler codes
vt0_0 t0_0 0 0
vt0_1 t0_1 0 0
vt0_2 t0_2 0 0
vt0_3 t0_3 0 0
vt0_4 t0_4 0 0
vt0_5 t0_5 0 0
vt0_6 t0_6 0 0
vt0_neg t0_neg 0 0
vo0_0 o0_0 0 0
vo0_1 o0_1 0 0
vo0_2 o0_2 0 0
vo0_3 o0_3 0 0
vo0_4 o0_4 0 0
vo0_neg o0_neg 0 0
xs0 dp dn ckp ckn q0p q0n t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6 t0_neg o0_0 o0_1 o0_2 o0_3 o0_4 o0_neg vbn vcc vdd 0 sampler mon=0

* monitor sampler codes
vt1_0 t1_0 0 0
vt1_1 t1_1 0 0
vt1_2 t1_2 0 0
vt1_3 t1_3 0 0
vt1_4 t1_4 0 0
vt1_5 t1_5 0 0
vt1_6 t1_6 0 0
vt1_neg t1_neg 0 0
vo1_0 o1_0 0 0
vo1_1 o1_1 0 0
vo1_2 o1_2 0 0
vo1_3 o1_3 0 0
vo1_4 o1_4 0 0
vo1_neg o1_neg 0 0
xs1 dp dn ckp ckn q1p q1n t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_neg o1_0 o1_1 o1_2 o1_3 o1_4 o1_neg vbn vcc vdd 0 sampler mon=1

* select mux data pairs as output loads
xql0p l0n q0p l0t 0 npn13G2 Nx=1
xql0n l0p q0n l0t 0 npn13G2 Nx=1
xrl0p vcc l0p 0 rppd w=2u l=1.736u
xrl0n vcc l0n 0 rppd w=2u l=1.736u
xml0t l0t vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10
xql1p l1n q1p l1t 0 npn13G2 Nx=1
xql1n l1p q1n l1t 0 npn13G2 Nx=1
xrl1p vcc l1p 0 rppd w=2u l=1.736u
xrl1n vcc l1n 0 rppd w=2u l=1.736u
xml1t l1t vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10

* start near the bias with the HBT thermal nodes at zero rise
.nodeset v(vbn)=1.05 v(q0p)={vcc} v(q0n)={vcc-0.3} v(q1p)={vcc} v(q1n)={vcc-0.3}
.nodeset v(xs0.xqap.t)=0 v(xs0.xqan.t)=0 v(xs0.xqmp.t)=0 v(xs0.xqmn.t)=0 v(xs0.xqyp.t)=0 v(xs0.xqyn.t)=0
+ v(xs0.xqlp.t)=0 v(xs0.xqln.t)=0 v(xs0.xqtm.t)=0 v(xs0.xqhm.t)=0 v(xs0.xqsp.t)=0 v(xs0.xqsn.t)=0
+ v(xs0.xqkp.t)=0 v(xs0.xqkn.t)=0 v(xs0.xqcp.t)=0 v(xs0.xqcn.t)=0 v(xs1.xqap.t)=0 v(xs1.xqan.t)=0
+ v(xs1.xqmp.t)=0 v(xs1.xqmn.t)=0 v(xs1.xqyp.t)=0 v(xs1.xqyn.t)=0 v(xs1.xqlp.t)=0 v(xs1.xqln.t)=0
+ v(xs1.xqtm.t)=0 v(xs1.xqhm.t)=0 v(xs1.xqsp.t)=0 v(xs1.xqsn.t)=0 v(xs1.xqkp.t)=0 v(xs1.xqkn.t)=0
+ v(xs1.xqcp.t)=0 v(xs1.xqcn.t)=0 v(xql0p.t)=0 v(xql0n.t)=0 v(xql1p.t)=0 v(xql1n.t)=0

.control
set num_threads=1
* Loosen abstol and vntol, because the monitor sampler alone fails the operating point at the defaults.
option abstol=1e-10 vntol=1e-5
echo "sampler DAC testbench"
setplot const
let vddv = @vdd[dc]
let bad = 0
let row = 0
let nrow = 25
let th0 = 0
let th1 = 0
let lo = 0
let hi = 0
let cv = 0
let bv = 0

* rows: tap code and trim code, the same for the data and the monitor sampler
* Each binary carry is stepped directly, from code 2^k - 1 to 2^k. Negative values stand in
* parentheses, because compose reads 63 -127 as a difference.
let ctap = vector(25)
let cofs = vector(25)
compose ctap values 0 1 2 4 8 16 32 64 3 7 15 31 63 (-127) 127 0 0 0 0 0 0 0 0 0 0
compose cofs values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 2 4 8 16 3 7 15 (-31) 31
if length(ctap) + length(cofs) ne 50
  let bad[0] = 1
end
let cmon = ctap
let cmofs = cofs
let res0 = vector(25)*0
let res1 = vector(25)*0

while row lt nrow
  * load the codes
  let cv[0] = abs(ctap[row])
  foreach src vt0_0 vt0_1 vt0_2 vt0_3 vt0_4 vt0_5 vt0_6
    let bv[0] = (cv - 2*floor(cv/2))*vddv
    alter $src dc = $&bv
    let cv[0] = floor(cv/2)
  end
  let bv[0] = (ctap[row] lt 0)*vddv
  alter vt0_neg dc = $&bv
  let cv[0] = abs(cofs[row])
  foreach src vo0_0 vo0_1 vo0_2 vo0_3 vo0_4
    let bv[0] = (cv - 2*floor(cv/2))*vddv
    alter $src dc = $&bv
    let cv[0] = floor(cv/2)
  end
  let bv[0] = (cofs[row] lt 0)*vddv
  alter vo0_neg dc = $&bv
  let cv[0] = abs(cmon[row])
  foreach src vt1_0 vt1_1 vt1_2 vt1_3 vt1_4 vt1_5 vt1_6
    let bv[0] = (cv - 2*floor(cv/2))*vddv
    alter $src dc = $&bv
    let cv[0] = floor(cv/2)
  end
  let bv[0] = (cmon[row] lt 0)*vddv
  alter vt1_neg dc = $&bv
  let cv[0] = abs(cmofs[row])
  foreach src vo1_0 vo1_1 vo1_2 vo1_3 vo1_4
    let bv[0] = (cv - 2*floor(cv/2))*vddv
    alter $src dc = $&bv
    let cv[0] = floor(cv/2)
  end
  let bv[0] = (cmofs[row] lt 0)*vddv
  alter vo1_neg dc = $&bv

  * sweep the input around both expected thresholds, with 20% margin for the resistor corners
  let lo[0] = -0.04 - 0.003*(cmon[row] lt 0)*abs(cmon[row]) - 0.0024*abs(cofs[row])
  let hi[0] = 0.04 + 0.003*(cmon[row] gt 0)*cmon[row] + 0.0024*abs(cofs[row])
  dc vdiff $&lo $&hi 1m
  let pre0 = v(xs0.pp) - v(xs0.pn)
  let pre1 = v(xs1.pp) - v(xs1.pn)
  let th0[0] = -1
  let th1[0] = -1
  meas dc th0 when pre0=0 cross=1
  meas dc th1 when pre1=0 cross=1
  if th0 eq -1
    let bad[0] = 1
  end
  if th1 eq -1
    let bad[0] = 1
  end
  let res0[row] = th0*1e3
  let res1[row] = th1*1e3
  destroy
  let row[0] = row + 1
end

* steps, ranges and the least carry step of each DAC
let tap_lsb = (res0[14] - res0[13])/254
let tap_fullscale = res0[14] - res0[0]
let tap_fullscale_neg = res0[0] - res0[13]
let mon_lsb = (res1[14] - res1[13])/254
let mon_fullscale = res1[14] - res1[0]
let mon_fullscale_neg = res1[0] - res1[13]
let trim_lsb = (res0[24] - res0[23])/62
let trim_range = (res0[24] - res0[23])/2
let mon_trim_lsb = (res1[24] - res1[23])/62
let tap_step = res0[1] - res0[0]
let cv[0] = res0[2] - res0[1]
let tap_step = tap_step + (cv - tap_step)*(cv lt tap_step)
let cv[0] = res0[3] - res0[8]
let tap_step = tap_step + (cv - tap_step)*(cv lt tap_step)
let cv[0] = res0[4] - res0[9]
let tap_step = tap_step + (cv - tap_step)*(cv lt tap_step)
let cv[0] = res0[5] - res0[10]
let tap_step = tap_step + (cv - tap_step)*(cv lt tap_step)
let cv[0] = res0[6] - res0[11]
let tap_step = tap_step + (cv - tap_step)*(cv lt tap_step)
let cv[0] = res0[7] - res0[12]
let tap_step = tap_step + (cv - tap_step)*(cv lt tap_step)
let mon_step = res1[1] - res1[0]
let cv[0] = res1[2] - res1[1]
let mon_step = mon_step + (cv - mon_step)*(cv lt mon_step)
let cv[0] = res1[3] - res1[8]
let mon_step = mon_step + (cv - mon_step)*(cv lt mon_step)
let cv[0] = res1[4] - res1[9]
let mon_step = mon_step + (cv - mon_step)*(cv lt mon_step)
let cv[0] = res1[5] - res1[10]
let mon_step = mon_step + (cv - mon_step)*(cv lt mon_step)
let cv[0] = res1[6] - res1[11]
let mon_step = mon_step + (cv - mon_step)*(cv lt mon_step)
let cv[0] = res1[7] - res1[12]
let mon_step = mon_step + (cv - mon_step)*(cv lt mon_step)
let trim_step = res0[15] - res0[0]
let cv[0] = res0[16] - res0[15]
let trim_step = trim_step + (cv - trim_step)*(cv lt trim_step)
let cv[0] = res0[17] - res0[20]
let trim_step = trim_step + (cv - trim_step)*(cv lt trim_step)
let cv[0] = res0[18] - res0[21]
let trim_step = trim_step + (cv - trim_step)*(cv lt trim_step)
let cv[0] = res0[19] - res0[22]
let trim_step = trim_step + (cv - trim_step)*(cv lt trim_step)
let mon_trim_step = res1[15] - res1[0]
let cv[0] = res1[16] - res1[15]
let mon_trim_step = mon_trim_step + (cv - mon_trim_step)*(cv lt mon_trim_step)
let cv[0] = res1[17] - res1[20]
let mon_trim_step = mon_trim_step + (cv - mon_trim_step)*(cv lt mon_trim_step)
let cv[0] = res1[18] - res1[21]
let mon_trim_step = mon_trim_step + (cv - mon_trim_step)*(cv lt mon_trim_step)
let cv[0] = res1[19] - res1[22]
let mon_trim_step = mon_trim_step + (cv - mon_trim_step)*(cv lt mon_trim_step)

if bad gt 0
  echo "sampler DAC testbench: a threshold was not found"
  quit 1
end
echo "tap_lsb_mv = $&tap_lsb"
echo "tap_fullscale_mv = $&tap_fullscale"
echo "tap_fullscale_neg_mv = $&tap_fullscale_neg"
echo "tap_min_carry_step_mv = $&tap_step"
echo "trim_lsb_mv = $&trim_lsb"
echo "trim_range_mv = $&trim_range"
echo "trim_min_carry_step_mv = $&trim_step"
echo "mon_lsb_mv = $&mon_lsb"
echo "mon_fullscale_mv = $&mon_fullscale"
echo "mon_fullscale_neg_mv = $&mon_fullscale_neg"
echo "mon_min_carry_step_mv = $&mon_step"
echo "mon_trim_lsb_mv = $&mon_trim_lsb"
echo "mon_trim_min_carry_step_mv = $&mon_trim_step"
quit 0
.endc
.end
