sampler testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2 vcc=2.5
.include ../ip/sampler.sp

.param tper=125p tedge=20p tstart=77.5p

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vicc0 vcc vcc0 0
vidd0 vdd vdd0 0
vicc1 vcc vcc1 0
vidd1 vdd vdd1 0
ibias vcc vbn 100u
xmbias vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2

* clock source at collector level
vckp cksp 0 pulse({vcc-0.3} {vcc} {tper/2-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
vckn cksn 0 pulse({vcc} {vcc-0.3} {tper/2-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
rckp cksp ckbp 50
rckn cksn ckbn 50

* buffer the clock to follower level
xqbp bufn ckbp buftail 0 npn13G2 Nx=1
xqbn bufp ckbn buftail 0 npn13G2 Nx=1
xmbt buftail vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10
xrbp vcc bufp 0 rppd w=2u l=2.045u
xrbn vcc bufn 0 rppd w=2u l=2.045u
xqfp vcc bufp ckp 0 npn13G2 Nx=1
xqfn vcc bufn ckn 0 npn13G2 Nx=1
xmfp ckp vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10
xmfn ckn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10
cw_ckp ckp 0 20f
cw_ckn ckn 0 20f

* start the operating point near the bias and break the symmetry of the held slaves
.nodeset v(vbn)=1.05 v(q0p)={vcc} v(q0n)={vcc-0.3} v(q1p)={vcc} v(q1n)={vcc-0.3}

* start every HBT thermal node at zero rise
* Left free, the self-heating nodes can reach NaN in the first Newton steps and the operating point fails.
.nodeset v(xs0.xqap.t)=0 v(xs0.xqan.t)=0 v(xs0.xqmp.t)=0 v(xs0.xqmn.t)=0 v(xs0.xqyp.t)=0 v(xs0.xqyn.t)=0
+ v(xs0.xqlp.t)=0 v(xs0.xqln.t)=0 v(xs0.xqtm.t)=0 v(xs0.xqhm.t)=0 v(xs0.xqsp.t)=0 v(xs0.xqsn.t)=0
+ v(xs0.xqkp.t)=0 v(xs0.xqkn.t)=0 v(xs0.xqcp.t)=0 v(xs0.xqcn.t)=0 v(xs1.xqap.t)=0 v(xs1.xqan.t)=0
+ v(xs1.xqmp.t)=0 v(xs1.xqmn.t)=0 v(xs1.xqyp.t)=0 v(xs1.xqyn.t)=0 v(xs1.xqlp.t)=0 v(xs1.xqln.t)=0
+ v(xs1.xqtm.t)=0 v(xs1.xqhm.t)=0 v(xs1.xqsp.t)=0 v(xs1.xqsn.t)=0 v(xs1.xqkp.t)=0 v(xs1.xqkn.t)=0
+ v(xs1.xqcp.t)=0 v(xs1.xqcn.t)=0 v(xqbp.t)=0 v(xqbn.t)=0 v(xqfp.t)=0 v(xqfn.t)=0
+ v(xql0p.t)=0 v(xql0n.t)=0 v(xql1p.t)=0 v(xql1n.t)=0

* input: base + step x stair + swing x toggle, at collector level
* stair steps through 0 to 15 in bit-reversed order so that each decision follows a mixed history
* stair and toggle change just after each rising clock edge
vbase base 0 0
vstep step 0 0
vswing swing 0 0
vkick kick 0 0
vstair stair 0 pwl(0 0
+ 327.5p 0 347.5p 8 577.5p 8 597.5p 4 827.5p 4 847.5p 12
+ 1077.5p 12 1097.5p 2 1327.5p 2 1347.5p 10 1577.5p 10 1597.5p 6
+ 1827.5p 6 1847.5p 14 2077.5p 14 2097.5p 1 2327.5p 1 2347.5p 9
+ 2577.5p 9 2597.5p 5 2827.5p 5 2847.5p 13 3077.5p 13 3097.5p 3
+ 3327.5p 3 3347.5p 11 3577.5p 11 3597.5p 7 3827.5p 7 3847.5p 15
+ )
vpreset preset 0 pwl(0 1
+ 202.5p 1 222.5p 0 327.5p 0 347.5p -1 452.5p -1 472.5p 0
+ 577.5p 0 597.5p 1 702.5p 1 722.5p 0 827.5p 0 847.5p -1
+ 952.5p -1 972.5p 0 1077.5p 0 1097.5p 1 1202.5p 1 1222.5p 0
+ 1327.5p 0 1347.5p -1 1452.5p -1 1472.5p 0 1577.5p 0 1597.5p 1
+ 1702.5p 1 1722.5p 0 1827.5p 0 1847.5p -1 1952.5p -1 1972.5p 0
+ 2077.5p 0 2097.5p 1 2202.5p 1 2222.5p 0 2327.5p 0 2347.5p -1
+ 2452.5p -1 2472.5p 0 2577.5p 0 2597.5p 1 2702.5p 1 2722.5p 0
+ 2827.5p 0 2847.5p -1 2952.5p -1 2972.5p 0 3077.5p 0 3097.5p 1
+ 3202.5p 1 3222.5p 0 3327.5p 0 3347.5p -1 3452.5p -1 3472.5p 0
+ 3577.5p 0 3597.5p 1 3702.5p 1 3722.5p 0 3827.5p 0 3847.5p -1
+ 3952.5p -1 3972.5p 0
+ )
vtoggle toggle 0 pulse(-1 1 {tstart} {tedge} {tedge} {tper-tedge} {2*tper})
bdp dsp 0 v = {vcc-0.2} + (v(base) + v(step)*v(stair) + v(swing)*v(toggle) + v(kick)*v(preset))/2
bdn dsn 0 v = {vcc-0.2} - (v(base) + v(step)*v(stair) + v(swing)*v(toggle) + v(kick)*v(preset))/2
rdp dsp dp 50
rdn dsn dn 50

* data sampler controls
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

* data sampler
xs0 dp dn ckp ckn q0p q0n t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6 t0_neg o0_0 o0_1 o0_2 o0_3 o0_4 o0_neg vbn vcc0 vdd0 0 sampler mon=0

* load with a sel_mux data pair
xql0p l0n q0p l0t 0 npn13G2 Nx=1
xql0n l0p q0n l0t 0 npn13G2 Nx=1
xrl0p vcc l0p 0 rppd w=2u l=2.045u
xrl0n vcc l0n 0 rppd w=2u l=2.045u
xml0t l0t vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10

* monitor sampler controls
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

* monitor sampler
xs1 dp dn ckp ckn q1p q1n t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_neg o1_0 o1_1 o1_2 o1_3 o1_4 o1_neg vbn vcc1 vdd1 0 sampler mon=1

* load with a sel_mux data pair
xql1p l1n q1p l1t 0 npn13G2 Nx=1
xql1n l1p q1n l1t 0 npn13G2 Nx=1
xrl1p vcc l1p 0 rppd w=2u l=2.045u
xrl1n vcc l1n 0 rppd w=2u l=2.045u
xml1t l1t vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10

.control
set num_threads=1
echo "sampler testbench"

* keep bookkeeping in the const plot so that it survives every run
setplot const
let vddv = @vdd[dc]
let tread = 412.5e-12
let nlev = 16
let task = 0
let ntask = 9
let tsmp = 0*vector(9)
let tthr = 0*vector(9)
let tofs = 0*vector(9)
let tcen = 0*vector(9)
let tres = 0*vector(9)
let th0c = 0
let of0c = 0
let th1c = 0
let of1c = 0
let lev = 0
let nzero = 0
let tries = 0
let lowv = 0
let stepv = 0
let tnow = 0
let tend = 0
let attempt = 0
let found = 0
let bad = 0
let trim = 0
let cv = 0
let bv = 0
let pass = 0
let edge = 0
let clkq = 0
let vbcmax = 0
let vtailmin = 0
let icc = 0
let icc0 = 0
let idd = 0

* tasks: sampler, threshold code, trim code, expected 50% point in mV
let tthr[1] = 64
let tcen[1] = 128
let tthr[2] = 127
let tcen[2] = 254
let tsmp[3] = 1
let tthr[3] = 127
let tcen[3] = 317.5
let tsmp[4] = 1
let tthr[4] = -127
let tcen[4] = -317.5
let tofs[5] = 31
let tcen[5] = 31
let tofs[6] = -31
let tcen[6] = -31

* full DAC codes, threshold and trim in the same direction
alter vt0_0 dc = $&vddv
alter vt0_1 dc = $&vddv
alter vt0_2 dc = $&vddv
alter vt0_3 dc = $&vddv
alter vt0_4 dc = $&vddv
alter vt0_5 dc = $&vddv
alter vt0_6 dc = $&vddv
alter vo0_0 dc = $&vddv
alter vo0_1 dc = $&vddv
alter vo0_2 dc = $&vddv
alter vo0_3 dc = $&vddv
alter vo0_4 dc = $&vddv
alter vt1_0 dc = $&vddv
alter vt1_1 dc = $&vddv
alter vt1_2 dc = $&vddv
alter vt1_3 dc = $&vddv
alter vt1_4 dc = $&vddv
alter vt1_5 dc = $&vddv
alter vt1_6 dc = $&vddv
alter vt1_neg dc = $&vddv
alter vo1_0 dc = $&vddv
alter vo1_1 dc = $&vddv
alter vo1_2 dc = $&vddv
alter vo1_3 dc = $&vddv
alter vo1_4 dc = $&vddv
alter vo1_neg dc = $&vddv

* measure supply currents at full DAC codes
echo "supply currents"
* retry with other gmin settings if the operating point fails
let attempt[0] = 0
let tend[0] = 0
while tend lt 0.5
  if attempt eq 1
    option gmin=1e-14
  end
  if attempt eq 2
    option gmin=1e-12 gminfactor=3
  end
  if attempt eq 3
    option gmin=1e-13 gminfactor=5
  end
  if attempt gt 3
    let bad[0] = 1
    break
  end
  op
  let tend[0] = length(v(vbn))
  let attempt[0] = attempt + 1
end
option gmin=1e-12 gminfactor=10
let icc[0] = i(vicc0)*1e3
let idd[0] = i(vidd0)*1e3
destroy

* check headroom with the largest threshold and a 600 mVppd input
echo "headroom at full threshold"
alter vswing dc = 0.3
* retry with other gmin settings if the operating point fails
let attempt[0] = 0
let tend[0] = 0
while tend lt 1.49e-9
  if attempt eq 1
    option gmin=1e-14
  end
  if attempt eq 2
    option gmin=1e-12 gminfactor=3
  end
  if attempt eq 3
    option gmin=1e-13 gminfactor=5
  end
  if attempt gt 3
    let bad[0] = 1
    break
  end
  tran 2p 1.5n
  let tend[0] = maximum(time)
  let attempt[0] = attempt + 1
end
option gmin=1e-12 gminfactor=10
let vbc = v(dp) - v(xs0.pn)
let vbc = vbc + (v(dn) - v(xs0.pp) - vbc)*(v(dn) - v(xs0.pp) gt vbc)
let vbc = vbc + (v(xs0.pp) - v(xs0.mn) - vbc)*(v(xs0.pp) - v(xs0.mn) gt vbc)
let vbc = vbc + (v(xs0.pn) - v(xs0.mp) - vbc)*(v(xs0.pn) - v(xs0.mp) gt vbc)
let vbc = vbc + (v(xs0.mp) - v(xs0.mn) - vbc)*(v(xs0.mp) - v(xs0.mn) gt vbc)
let vbc = vbc + (v(xs0.mn) - v(xs0.mp) - vbc)*(v(xs0.mn) - v(xs0.mp) gt vbc)
let vbc = vbc + (v(ckn) - v(xs0.track_m) - vbc)*(v(ckn) - v(xs0.track_m) gt vbc)
let vbc = vbc + (v(ckp) - v(xs0.latch_m) - vbc)*(v(ckp) - v(xs0.latch_m) gt vbc)
let vbc = vbc + (v(xs0.mp) - v(q0n) - vbc)*(v(xs0.mp) - v(q0n) gt vbc)
let vbc = vbc + (v(xs0.mn) - v(q0p) - vbc)*(v(xs0.mn) - v(q0p) gt vbc)
let vbc = vbc + (v(q0p) - v(q0n) - vbc)*(v(q0p) - v(q0n) gt vbc)
let vbc = vbc + (v(q0n) - v(q0p) - vbc)*(v(q0n) - v(q0p) gt vbc)
let vbc = vbc + (v(ckp) - v(xs0.pass_s) - vbc)*(v(ckp) - v(xs0.pass_s) gt vbc)
let vbc = vbc + (v(ckn) - v(xs0.latch_s) - vbc)*(v(ckn) - v(xs0.latch_s) gt vbc)
let vbc = vbc + (v(dp) - v(xs1.pn) - vbc)*(v(dp) - v(xs1.pn) gt vbc)
let vbc = vbc + (v(dn) - v(xs1.pp) - vbc)*(v(dn) - v(xs1.pp) gt vbc)
let vbc = vbc + (v(xs1.pp) - v(xs1.mn) - vbc)*(v(xs1.pp) - v(xs1.mn) gt vbc)
let vbc = vbc + (v(xs1.pn) - v(xs1.mp) - vbc)*(v(xs1.pn) - v(xs1.mp) gt vbc)
let vbc = vbc + (v(xs1.mp) - v(xs1.mn) - vbc)*(v(xs1.mp) - v(xs1.mn) gt vbc)
let vbc = vbc + (v(xs1.mn) - v(xs1.mp) - vbc)*(v(xs1.mn) - v(xs1.mp) gt vbc)
let vbc = vbc + (v(ckn) - v(xs1.track_m) - vbc)*(v(ckn) - v(xs1.track_m) gt vbc)
let vbc = vbc + (v(ckp) - v(xs1.latch_m) - vbc)*(v(ckp) - v(xs1.latch_m) gt vbc)
let vbc = vbc + (v(xs1.mp) - v(q1n) - vbc)*(v(xs1.mp) - v(q1n) gt vbc)
let vbc = vbc + (v(xs1.mn) - v(q1p) - vbc)*(v(xs1.mn) - v(q1p) gt vbc)
let vbc = vbc + (v(q1p) - v(q1n) - vbc)*(v(q1p) - v(q1n) gt vbc)
let vbc = vbc + (v(q1n) - v(q1p) - vbc)*(v(q1n) - v(q1p) gt vbc)
let vbc = vbc + (v(ckp) - v(xs1.pass_s) - vbc)*(v(ckp) - v(xs1.pass_s) gt vbc)
let vbc = vbc + (v(ckn) - v(xs1.latch_s) - vbc)*(v(ckn) - v(xs1.latch_s) gt vbc)
let vbcmax[0] = maximum(vbc)
let vtail = v(xs0.tail_a)
let vtail = vtail + (v(xs0.tail_m) - vtail)*(v(xs0.tail_m) lt vtail)
let vtail = vtail + (v(xs0.tail_s) - vtail)*(v(xs0.tail_s) lt vtail)
let vtail = vtail + (v(xs1.tail_a) - vtail)*(v(xs1.tail_a) lt vtail)
let vtail = vtail + (v(xs1.tail_m) - vtail)*(v(xs1.tail_m) lt vtail)
let vtail = vtail + (v(xs1.tail_s) - vtail)*(v(xs1.tail_s) lt vtail)
let vtailmin[0] = minimum(vtail)
destroy

* time the output with all codes at zero and a 200 mVppd input
echo "clock to output"
alter vt0_0 dc = 0
alter vt0_1 dc = 0
alter vt0_2 dc = 0
alter vt0_3 dc = 0
alter vt0_4 dc = 0
alter vt0_5 dc = 0
alter vt0_6 dc = 0
alter vo0_0 dc = 0
alter vo0_1 dc = 0
alter vo0_2 dc = 0
alter vo0_3 dc = 0
alter vo0_4 dc = 0
* retry with other gmin settings if the operating point fails
let attempt[0] = 0
let tend[0] = 0
while tend lt 0.5
  if attempt eq 1
    option gmin=1e-14
  end
  if attempt eq 2
    option gmin=1e-12 gminfactor=3
  end
  if attempt eq 3
    option gmin=1e-13 gminfactor=5
  end
  if attempt gt 3
    let bad[0] = 1
    break
  end
  op
  let tend[0] = length(v(vbn))
  let attempt[0] = attempt + 1
end
option gmin=1e-12 gminfactor=10
let icc0[0] = i(vicc0)*1e3
destroy
alter vswing dc = 0.1
* retry with other gmin settings if the operating point fails
let attempt[0] = 0
let tend[0] = 0
while tend lt 1.39e-9
  if attempt eq 1
    option gmin=1e-14
  end
  if attempt eq 2
    option gmin=1e-12 gminfactor=3
  end
  if attempt eq 3
    option gmin=1e-13 gminfactor=5
  end
  if attempt gt 3
    let bad[0] = 1
    break
  end
  tran 0.5p 1.4n 0 0.5p
  let tend[0] = maximum(time)
  let attempt[0] = attempt + 1
end
option gmin=1e-12 gminfactor=10
let ck = v(ckp) - v(ckn)
let qd = v(q0p) - v(q0n)
let edge[0] = 5
while edge lt 9
  let tck = 0
  let tq = 0
  meas tran tck when ck=0 rise=$&edge
  meas tran tq when qd=0 td=$&tck cross=1
  if tq le tck
    let bad[0] = 1
  end
  let clkq[0] = clkq + (tq - tck)*0.25e12
  let edge[0] = edge + 1
end
destroy
alter vswing dc = 0

* search each 50% point
echo "50% point searches"
alter vkick dc = 0.1
while task lt ntask
  * pick the trim code from the raw offset and the measured trim slope
  if task eq 7
    let cv[0] = -tres[0]*62/(tres[5] - tres[6])
    let trim[0] = floor(cv + 0.5)
    if trim gt 31
      let trim[0] = 31
    end
    if trim lt -31
      let trim[0] = -31
    end
    let tofs[7] = trim
    let tcen[7] = tres[0] + trim*(tres[5] - tres[6])/62
  end

  * try the neighbouring code on the side that crosses zero
  if task eq 8
    let tofs[8] = tofs[7] + 1
    if tres[7] gt 0
      let tofs[8] = tofs[7] - 1
    end
    if abs(tofs[8]) gt 31
      let tofs[8] = tofs[7]
    end
    let tcen[8] = tres[7] + (tofs[8] - tofs[7])*(tres[5] - tres[6])/62
  end

  * load both samplers with the task codes
  let th0c[0] = 0
  let of0c[0] = 0
  let th1c[0] = 0
  let of1c[0] = 0
  if tsmp[task] eq 0
    let th0c[0] = tthr[task]
    let of0c[0] = tofs[task]
  else
    let th1c[0] = tthr[task]
    let of1c[0] = tofs[task]
  end
  let cv[0] = abs(th0c)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vt0_0 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vt0_1 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vt0_2 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vt0_3 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vt0_4 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vt0_5 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vt0_6 dc = $&bv
  let bv[0] = (th0c lt 0)*vddv
  alter vt0_neg dc = $&bv
  let cv[0] = abs(of0c)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vo0_0 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vo0_1 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vo0_2 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vo0_3 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vo0_4 dc = $&bv
  let bv[0] = (of0c lt 0)*vddv
  alter vo0_neg dc = $&bv
  let cv[0] = abs(th1c)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vt1_0 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vt1_1 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vt1_2 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vt1_3 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vt1_4 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vt1_5 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vt1_6 dc = $&bv
  let bv[0] = (th1c lt 0)*vddv
  alter vt1_neg dc = $&bv
  let cv[0] = abs(of1c)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vo1_0 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vo1_1 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vo1_2 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vo1_3 dc = $&bv
  let cv[0] = floor(cv/2)
  let bv[0] = (cv - 2*floor(cv/2))*vddv
  alter vo1_4 dc = $&bv
  let bv[0] = (of1c lt 0)*vddv
  alter vo1_neg dc = $&bv

  * sweep 16 levels 4 mV apart, then 16 levels 0.25 mV apart inside the step that flips
  let stepv[0] = 4e-3
  let lowv[0] = tcen[task]*1e-3 - 7.5*stepv
  let tries[0] = 0
  let pass[0] = 0
  while pass lt 2
    alter vbase dc = $&lowv
    alter vstep dc = $&stepv
    * retry with other gmin settings if the operating point fails
    let attempt[0] = 0
    let tend[0] = 0
    while tend lt 4.19e-9
      if attempt eq 1
        option gmin=1e-14
      end
      if attempt eq 2
        option gmin=1e-12 gminfactor=3
      end
      if attempt eq 3
        option gmin=1e-13 gminfactor=5
      end
      if attempt gt 3
        let bad[0] = 1
        break
      end
      tran 5p 4.2n
      let tend[0] = maximum(time)
      let attempt[0] = attempt + 1
    end
    option gmin=1e-12 gminfactor=10
    let qdiff = (1 - tsmp[task])*(v(q0p) - v(q0n)) + tsmp[task]*(v(q1p) - v(q1n))
    let nzero[0] = 0
    let lev[0] = 0
    while lev lt nlev
      let tnow[0] = tread + lev*250e-12
      let mdec = 0
      meas tran mdec find qdiff at=$&tnow
      let nzero[0] = nzero + (mdec lt -0.05) + 0.5*(abs(mdec) lt 0.05)
      let lev[0] = lev + 1
    end
    destroy
    if pass eq 1
      let tres[task] = (lowv + (nzero - 0.5)*stepv)*1e3
      let pass[0] = 2
    else
      * move the coarse window when the 50% point lies outside it
      if nzero lt 0.5
        let lowv[0] = lowv - 14*stepv
      else
        if nzero gt 15.5
          let lowv[0] = lowv + 14*stepv
        else
          let lowv[0] = lowv + (floor(nzero) - 1)*stepv + stepv/32
          let stepv[0] = stepv/16
          let pass[0] = 1
        end
      end
      let tries[0] = tries + 1
      if tries gt 6
        let bad[0] = 1
        let pass[0] = 2
      end
    end
  end
  let cv[0] = tres[task]
  echo "task $&task done, 50% point $&cv mV"
  let task[0] = task + 1
end

* report
if bad gt 0
  echo "sampler testbench: a run or a measurement failed"
  quit 1
end
let cv[0] = abs(tres[7] - tres[8])
let trim[0] = tofs[7]
let cv[0] = tres[7]
if abs(tres[8]) lt abs(tres[7])
  let trim[0] = tofs[8]
  let cv[0] = tres[8]
end
let th0 = tres[0]
let th64 = tres[1]
let th127 = tres[2]
let monplus = tres[3]
let monminus = tres[4]
let lsb = (tres[2] - tres[0])/127
let monlsb = (tres[3] - tres[4])/254
let trimlsb = (tres[5] - tres[6])/62
let trimrange = (tres[5] - tres[6])/2
let offraw = abs(tres[0])
let offtrim = abs(cv)
echo "clk_to_q_ps = $&clkq"
echo "th_mv_code0 = $&th0"
echo "th_mv_code64 = $&th64"
echo "th_mv_code127 = $&th127"
echo "lsb_mv = $&lsb"
echo "mon_th_mv_plus127 = $&monplus"
echo "mon_th_mv_minus127 = $&monminus"
echo "mon_lsb_mv = $&monlsb"
echo "trim_lsb_mv = $&trimlsb"
echo "trim_range_mv = $&trimrange"
echo "offset_mv = $&th0"
echo "offset_raw_mv = $&offraw"
echo "trim_code = $&trim"
echo "offset_trimmed_mv = $&offtrim"
echo "icc_ma = $&icc"
echo "icc_code0_ma = $&icc0"
echo "idd_ma = $&idd"
echo "vbc_max_v = $&vbcmax"
echo "vtail_min_v = $&vtailmin"
quit 0
.endc
.end
