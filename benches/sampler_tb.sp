* sampler offset and trim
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

* clock common mode one VBE below vcc, as at the clock follower outputs
xqcm vcc vcc ckcm 0 npn13G2 Nx=1
icm ckcm 0 1m
xccm ckcm 0 cap_cmim w=30u l=30u

* 8 GHz clocks through 50 ohm, 20 ps edges, ckp rising at 62.5 ps
vckp cksp ckcm pulse(-0.3 0 52.5p 20p 20p 42.5p 125p)
vckn cksn ckcm pulse(0 -0.3 52.5p 20p 20p 42.5p 125p)
rckp cksp ckp 50
rckn cksn ckn 50

* input at collector level, a probe level in every second cycle and a 100 mV kick in the cycle before it
* The decided threshold depends on the previous input, so two searches run interleaved, one after
* positive and one after negative kicks, and the offset is their mean. The kicks alternate, so the
* input pair heats evenly over the npn thermal time constant of about 5 ns. The first run starts
* with three kicks in a row for the clock-to-output edges, the trim runs with one.
vlevel level_in 0 0
vkick kick_in 0 0.1
vshort short_in 0 0
vwarm warm_in 0 pwl(
+ 0 0 115.0p 0 135.0p 1 240.0p 1 260.0p -1 365.0p -1 385.0p 1 490.0p 1 510.0p 0 615.0p 0 635.0p -1
+ 740.0p -1 760.0p 0 865.0p 0 885.0p 1 990.0p 1 1010.0p 0 1115.0p 0 1135.0p -1 1240.0p -1 1260.0p 0
+ 1365.0p 0 1385.0p 1 1490.0p 1 1510.0p 0 1615.0p 0 1635.0p -1 1740.0p -1 1760.0p 0
+ 1865.0p 0 1885.0p 1 1990.0p 1 2010.0p 0 2115.0p 0 2135.0p -1 2240.0p -1 2260.0p 0
+ 2365.0p 0 2385.0p 1 2490.0p 1 2510.0p 0 2615.0p 0 2635.0p -1 2740.0p -1 2760.0p 0
+ 2865.0p 0 2885.0p 1 2990.0p 1 3010.0p 0 3115.0p 0 3135.0p -1 3240.0p -1 3260.0p 0
+ 3365.0p 0 3385.0p 1 3490.0p 1 3510.0p 0 3615.0p 0 3635.0p -1 3740.0p -1 3760.0p 0
+ 3865.0p 0 3885.0p 1 3990.0p 1 4010.0p 0 4115.0p 0 4135.0p -1 4240.0p -1 4260.0p 0
+ 4365.0p 0 4385.0p 1 4490.0p 1 4510.0p 0 4615.0p 0 4635.0p -1 4740.0p -1 4760.0p 0
+ 4865.0p 0 4885.0p 1 4990.0p 1 5010.0p 0 5115.0p 0 5135.0p -1 5240.0p -1 5260.0p 0
+ 5365.0p 0 5385.0p 1 5490.0p 1 5510.0p 0 5615.0p 0 5635.0p -1 5740.0p -1 5760.0p 0
+ 5865.0p 0 5885.0p 1 5990.0p 1 6010.0p 0 6115.0p 0 6135.0p -1 6240.0p -1 6260.0p 0
+ )
vquick quick_in 0 pwl(
+ 0 0 115.0p 0 135.0p 1 240.0p 1 260.0p 0 365.0p 0 385.0p -1 490.0p -1 510.0p 0 615.0p 0 635.0p 1
+ 740.0p 1 760.0p 0 865.0p 0 885.0p -1 990.0p -1 1010.0p 0 1115.0p 0 1135.0p 1 1240.0p 1 1260.0p 0
+ 1365.0p 0 1385.0p -1 1490.0p -1 1510.0p 0 1615.0p 0 1635.0p 1 1740.0p 1 1760.0p 0
+ 1865.0p 0 1885.0p -1 1990.0p -1 2010.0p 0 2115.0p 0 2135.0p 1 2240.0p 1 2260.0p 0
+ 2365.0p 0 2385.0p -1 2490.0p -1 2510.0p 0 2615.0p 0 2635.0p 1 2740.0p 1 2760.0p 0
+ 2865.0p 0 2885.0p -1 2990.0p -1 3010.0p 0 3115.0p 0 3135.0p 1 3240.0p 1 3260.0p 0
+ 3365.0p 0 3385.0p -1 3490.0p -1 3510.0p 0 3615.0p 0 3635.0p 1 3740.0p 1 3760.0p 0
+ 3865.0p 0 3885.0p -1 3990.0p -1 4010.0p 0 4115.0p 0 4135.0p 1 4240.0p 1 4260.0p 0
+ 4365.0p 0 4385.0p -1 4490.0p -1 4510.0p 0 4615.0p 0 4635.0p 1 4740.0p 1 4760.0p 0
+ 4865.0p 0 4885.0p -1 4990.0p -1 5010.0p 0 5115.0p 0 5135.0p 1 5240.0p 1 5260.0p 0
+ 5365.0p 0 5385.0p -1 5490.0p -1 5510.0p 0 5615.0p 0 5635.0p 1 5740.0p 1 5760.0p 0
+ 5865.0p 0 5885.0p -1 5990.0p -1 6010.0p 0
+ )
bdp dsp 0 v = {vcc-0.2} + (v(level_in) + v(kick_in)*(v(warm_in) + (v(quick_in) - v(warm_in))*v(short_in)))/2
bdn dsn 0 v = {vcc-0.2} - (v(level_in) + v(kick_in)*(v(warm_in) + (v(quick_in) - v(warm_in))*v(short_in)))/2
rdp dsp dp 50
rdn dsn dn 50

* trim code, tap code 0
vo0 o0 0 0
vo1 o1 0 0
vo2 o2 0 0
vo3 o3 0 0
vo4 o4 0 0
voneg oneg 0 0

* data sampler
xdut dp dn ckp ckn qp qn 0 0 0 0 0 0 0 0 o0 o1 o2 o3 o4 oneg vbn vcc vdd 0 sampler mon=0

* load with a select mux data pair
xqlp ln qp lt 0 npn13G2 Nx=1
xqln lp qn lt 0 npn13G2 Nx=1
xrlp vcc lp 0 rppd w=2u l=1.736u
xrln vcc ln 0 rppd w=2u l=1.736u
xmlt lt vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10

* start near the bias, with every HBT thermal node at zero rise
* Left free, the self-heating nodes can reach NaN in the first Newton steps and the operating point fails.
.nodeset v(vbn)=1.05 v(ckcm)={vcc-0.9}
.nodeset v(xdut.xqap.t)=0 v(xdut.xqan.t)=0 v(xdut.xqmp.t)=0 v(xdut.xqmn.t)=0 v(xdut.xqyp.t)=0 v(xdut.xqyn.t)=0
+ v(xdut.xqlp.t)=0 v(xdut.xqln.t)=0 v(xdut.xqtm.t)=0 v(xdut.xqhm.t)=0 v(xdut.xqsp.t)=0 v(xdut.xqsn.t)=0
+ v(xdut.xqkp.t)=0 v(xdut.xqkn.t)=0 v(xdut.xqcp.t)=0 v(xdut.xqcn.t)=0 v(xqlp.t)=0 v(xqln.t)=0 v(xqcm.t)=0

.control
set num_threads=1
echo "sampler offset testbench"

* keep bookkeeping in the const plot
setplot const
let vddv = @vdd[dc]
let step = 2.2e-3
let bad = 0
let runs = 0
let phase = 1
let probe = 0
let side = 0
let other = 0
let lo = vector(2)
let hi = vector(2)
let lok = vector(2)
let hok = vector(2)
let done = vector(2)
let ext = vector(2)
let mid = vector(2)
let span = 80e-3
let res = 2.5e-3
let level = 0
let dec = 0
let tread = 0
let raw = 0
let hyst = 0
let code = 0
let cv = 0
let bv = 0
let slope = 0
let shift = 0
let resid = vector(8)
let rcode = vector(8)
let nres = 0
let best = 0
let clkq = 0
let edge = 0
let lo[0] = -40e-3
let lo[1] = -40e-3
let hi[0] = 40e-3
let hi[1] = 40e-3

* run one transient for the raw offset at code 0, then one for the residual at each trim code tried
* Each run starts from its own operating point, because a new code takes several ns to settle
* where the DAC cascode had carried no current.
while phase lt 3
  let cv[0] = abs(code)
  foreach src vo0 vo1 vo2 vo3 vo4
    let bv[0] = (cv - 2*floor(cv/2))*vddv
    alter $src dc = $&bv
    let cv[0] = floor(cv/2)
  end
  let bv[0] = (code lt 0)*vddv
  alter voneg dc = $&bv
  let bv[0] = runs gt 0
  alter vshort dc = $&bv
  let lok[0] = 0
  let lok[1] = 0
  let ext[0] = span/4 + (res - span/4)*(span/4 lt res)
  let ext[1] = ext[0]
  let hok[0] = 0
  let hok[1] = 0
  let level[0] = (lo[0] + hi[0])/2
  alter vlevel dc = $&level

  * pause after every probe decision and move the level of the next probe
  * Even probes follow a positive kick and odd probes a negative one, and each side halves its own
  * window. A window that closes on a bound no decision has confirmed is moved past that bound by
  * a quarter of the first window, then by twice as much each time, so a threshold outside the
  * first window is still found in the same run. A side that is done keeps halving while the other
  * side finishes.
  let probe[0] = 0
  let tread[0] = 662.5e-12 - 250e-12*(runs gt 0)

  * Limit the step to 4 ps, because at 5 ps some mismatch samples stop with a timestep too small in an npn at a clock edge.
  stop when time > $&tread
  tran 4p 6.5n
  while probe lt 24
    if maximum(time) lt tread
      let bad[0] = 1
      break
    end
    let qd = v(qp) - v(qn)
    let dec[0] = 1e9
    meas tran dec find qd at=$&tread
    if abs(dec) gt 1e8
      let bad[0] = 1
      break
    end
    delete all
    let cv[0] = level*1e3
    echo "run $&runs probe $&probe code $&code level $&cv mV decision $&dec"
    let side[0] = probe - 2*floor(probe/2)
    if dec gt 0
      let hi[side] = level
      let hok[side] = 1
    else
      let lo[side] = level
      let lok[side] = 1
    end
    if hi[side] - lo[side] lt 1.01*res
      if hok[side] eq 0
        let hi[side] = lo[side] + ext[side]
      end
      if lok[side] eq 0
        let lo[side] = hi[side] - ext[side]
      end
      let ext[side] = 2*ext[side]
    end
    let done[0] = lok[0]*hok[0]*(hi[0] - lo[0] lt 1.01*res)
    let done[1] = lok[1]*hok[1]*(hi[1] - lo[1] lt 1.01*res)
    if done[0]*done[1] gt 0
      break
    end
    let other[0] = 1 - side
    let level[0] = (lo[other] + hi[other])/2
    alter vlevel dc = $&level
    let probe[0] = probe + 1
    let tread[0] = tread + 250e-12
    stop when time > $&tread
    resume
  end
  delete all
  if probe ge 24
    let bad[0] = 1
  end
  if bad gt 0
    break
  end

  * time the output on the warm-up kicks of the first run, 200 mVppd
  if runs eq 0
    let ck = v(ckp) - v(ckn)
    let qd = v(qp) - v(qn)
    let edge[0] = 3
    while edge lt 5
      let tck = 1
      let tq = 0
      meas tran tck when ck=0 rise=$&edge
      meas tran tq when qd=0 cross=1 td=$&tck
      if tq le tck
        let bad[0] = 1
      end
      let cv[0] = (tq - tck)*1e12
      let clkq[0] = clkq + (cv - clkq)*(cv gt clkq)
      let edge[0] = edge + 1
    end
  end
  destroy
  let runs[0] = runs + 1
  let mid[0] = (lo[0] + hi[0])/2
  let mid[1] = (lo[1] + hi[1])/2

  if phase eq 1
    * raw offset, then the code that cancels it at 2.2 mV a step, between the steps seen at tt and ss_hot
    let raw[0] = (mid[0] + mid[1])/2
    let hyst[0] = mid[0] - mid[1]
    let cv[0] = floor(-raw/step + 0.5)
    let cv[0] = cv + (31 - cv)*(cv gt 31) + (-31 - cv)*(cv lt -31)

    * The step moves by some 10% over corners, so the first trim window grows with the code.
    let span[0] = 4e-3
    if abs(cv)*step*0.1 gt 2e-3
      let span[0] = 8e-3
    end
    if abs(cv)*step*0.1 gt 4.5e-3
      let span[0] = 16e-3
    end
    let shift[0] = cv*step
    let phase[0] = 2
    let res[0] = 0.5e-3
  else
    * step the code by the residual over the step seen so far, until the residual is within half a step
    * Half a step is met within the resolution of the residual, because a neighbour that differs by
    * less is no better trim.
    let resid[nres] = (mid[0] + mid[1])/2
    let rcode[nres] = code
    let nres[0] = nres + 1
    let slope[0] = step
    if abs(code) ge 4
      let slope[0] = (resid[nres - 1] - raw)/code
      let slope[0] = slope + (0.5*step - slope)*(slope lt 0.5*step) + (2*step - slope)*(slope gt 2*step)
    end
    let cv[0] = floor(-resid[nres - 1]/slope + 0.5)
    if abs(resid[nres - 1]) le slope/2 + res/2
      let cv[0] = 0
    end
    if nres gt 1
      if (resid[nres - 1] gt 0) ne (resid[nres - 2] gt 0)
        if abs(rcode[nres - 1] - rcode[nres - 2]) lt 1.5
          let cv[0] = 0
        end
      end

      * stop when a step made the residual larger, the trim then works against the search
      if abs(resid[nres - 1]) gt abs(resid[nres - 2]) + 0.5e-3
        let cv[0] = 0
      end
    end
    let cv[0] = cv + (31 - code - cv)*(code + cv gt 31) + (-31 - code - cv)*(code + cv lt -31)
    if nres ge 5
      let cv[0] = 0
    end
    if cv eq 0
      let phase[0] = 3
    end
    let shift[0] = cv*slope
    let span[0] = 2e-3
  end
  let code[0] = code + cv
  if runs gt 6
    let bad[0] = 1
    break
  end

  * centre each window of the next run on its side's threshold moved by the code step
  let lo[0] = mid[0] + shift - span/2
  let hi[0] = mid[0] + shift + span/2
  let lo[1] = mid[1] + shift - span/2
  let hi[1] = mid[1] + shift + span/2
end

* report
if bad gt 0
  echo "sampler offset testbench: a run or a measurement failed"
  quit 1
end
let best[0] = 0
let cv[0] = 1
while cv lt nres
  if abs(resid[cv]) lt abs(resid[best])
    let best[0] = cv
  end
  let cv[0] = cv + 1
end
let offraw = abs(raw)*1e3
let hystmv = hyst*1e3
let offtrim = abs(resid[best])*1e3
let trimcode = rcode[best]
echo "runs: $&runs"
echo "hysteresis_mv = $&hystmv"
echo "clk_to_q_ps = $&clkq"
echo "offset_raw_mv = $&offraw"
echo "trim_code = $&trimcode"
echo "offset_trimmed_mv = $&offtrim"
quit 0
.endc
.end
