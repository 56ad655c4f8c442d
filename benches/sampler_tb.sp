* sampler offset and trim
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
* The corner sets .temp, vdd and vcc, so the deck runs under signoff sim or signoff run.
.include ../ip/sampler.sp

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
* input pair heats evenly over the npn thermal time constant of about 5 ns.
vlevel level_in 0 0
vkick kick_in 0 0.1
vpreset preset_in 0 pwl(
+ 0 0 115.0p 0 135.0p 1 240.0p 1 260.0p -1 365.0p -1 385.0p 1 490.0p 1 510.0p 0 615.0p 0 635.0p -1
+ 740.0p -1 760.0p 0 865.0p 0 885.0p 1 990.0p 1 1010.0p 0 1115.0p 0 1135.0p -1 1240.0p -1 1260.0p 0
+ 1365.0p 0 1385.0p 1 1490.0p 1 1510.0p 0 1615.0p 0 1635.0p -1 1740.0p -1 1760.0p 0 1865.0p 0
+ 1885.0p 1 1990.0p 1 2010.0p 0 2115.0p 0 2135.0p -1 2240.0p -1 2260.0p 0 2365.0p 0 2385.0p 1
+ 2490.0p 1 2510.0p 0 2615.0p 0 2635.0p -1 2740.0p -1 2760.0p 0
+ )
bdp dsp 0 v = {vcc-0.2} + (v(level_in) + v(kick_in)*v(preset_in))/2
bdn dsn 0 v = {vcc-0.2} - (v(level_in) + v(kick_in)*v(preset_in))/2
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

* load with a sel_mux data pair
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
let bad = 0
let runs = 0
let phase = 1
let probe = 0
let count = 0
let side = 0
let lo = vector(2)
let hi = vector(2)
let lo[0] = -40e-3
let lo[1] = -40e-3
let hi[0] = 40e-3
let hi[1] = 40e-3
let lo0 = lo
let hi0 = hi
let wide = 1
let clipped = 0
let level = 0
let dec = 0
let tread = 0
let raw = 0
let hyst = 0
let code = 0
let center = 0
let cv = 0
let bv = 0
let resid = vector(8)
let rcode = vector(8)
let nres = 0
let best = 0
let clkq = 0
let edge = 0

* run one transient for the raw offset at code 0, then one for the residual at each trim code tried
* Wide windows start 80 mV and end 5 mV wide, narrow residual windows start 4 mV and end 0.5 mV wide.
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
  let level[0] = (lo[0] + hi[0])/2
  alter vlevel dc = $&level
  let lo0[0] = lo[0]
  let lo0[1] = lo[1]
  let hi0[0] = hi[0]
  let hi0[1] = hi[1]

  * pause after every probe decision and move the level of the next probe
  * Even probes follow a positive kick and odd probes a negative one, and each side halves its own window.
  let probe[0] = 0
  let count[0] = 0

  * Limit the step to 4 ps, because at 5 ps some mismatch samples stop with a timestep too small in an npn at a clock edge.
  let tread[0] = 662.5e-12
  stop when time > $&tread
  tran 4p 2.975n
  while probe lt 10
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
    else
      let lo[side] = level
    end
    let count[0] = count + 1
    if count ge 6 + 4*wide
      break
    end
    let level[0] = (lo[1 - side] + hi[1 - side])/2
    alter vlevel dc = $&level
    let probe[0] = probe + 1
    let tread[0] = tread + 250e-12
    stop when time > $&tread
    resume
  end
  delete all
  if bad gt 0
    break
  end

  * time the output on the alternating warm-up kicks of the first run, 200 mVppd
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

  if phase eq 1
    * raw offset, then the code that cancels it at the nominal 1 mV step
    let raw[0] = (lo[0] + hi[0] + lo[1] + hi[1])/4
    let hyst[0] = (lo[0] + hi[0] - lo[1] - hi[1])/2
    let code[0] = floor(-raw*1e3 + 0.5)
    let code[0] = code + (31 - code)*(code gt 31) + (-31 - code)*(code lt -31)
    let center[0] = raw + code*1e-3
    let phase[0] = 2
    let wide[0] = 0
  else
    * measure again with wide windows when a narrow window did not hold its threshold
    let clipped[0] = (lo[0] eq lo0[0]) + (hi[0] eq hi0[0]) + (lo[1] eq lo0[1]) + (hi[1] eq hi0[1])
    if clipped*(1 - wide) gt 0
      let wide[0] = 1
      let center[0] = (lo[0] + hi[0] + lo[1] + hi[1])/4
      let cv[0] = 0
    else
      * step the code by the rounded residual until it is within half a step or changes sign between neighbours
      let resid[nres] = (lo[0] + hi[0] + lo[1] + hi[1])/4
      let rcode[nres] = code
      let nres[0] = nres + 1
      let cv[0] = floor(-resid[nres - 1]*1e3 + 0.5)
      if abs(resid[nres - 1]) le 0.5e-3
        let cv[0] = 0
      end
      if nres gt 1
        if (resid[nres - 1] gt 0) ne (resid[nres - 2] gt 0)
          if abs(rcode[nres - 1] - rcode[nres - 2]) lt 1.5
            let cv[0] = 0
          end
        end

        * stop when a step made the residual larger, the trim then works against the search
        if abs(resid[nres - 1]) gt abs(resid[nres - 2]) + 1e-3
          let cv[0] = 0
        end
      end
      let cv[0] = cv + (31 - code - cv)*(code + cv gt 31) + (-31 - code - cv)*(code + cv lt -31)
      if nres ge 6
        let cv[0] = 0
      end
      if cv eq 0
        let phase[0] = 3
      end
      let center[0] = resid[nres - 1] + cv*1e-3
      let code[0] = code + cv
      let wide[0] = 0
    end
  end

  if runs gt 12
    let bad[0] = 1
    break
  end

  * centre both windows of the next run on the predicted residual, 4 mV or 80 mV wide
  let cv[0] = 2e-3 + 38e-3*wide
  let lo[0] = center + hyst/2 - cv
  let hi[0] = center + hyst/2 + cv
  let lo[1] = center - hyst/2 - cv
  let hi[1] = center - hyst/2 + cv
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
