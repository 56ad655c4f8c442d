* interpolator codes, duty and quadrant boundaries
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
* The corner sets .temp, vdd and vcc, so the deck runs under signoff sim or signoff run.

.include ../ip/interp.sp
.include ../ip/clkbuf.sp
.include ../ip/div2.sp

* sampler clock input, two clock pairs on 0.6 mA tails
* Diode-connected npn stand in for the latch pairs above each clock pair.
.subckt ckload ckp ckn vbn vcc vss
xqm1 cm1 ckp em vss npn13G2 Nx=1
xqm2 cm2 ckn em vss npn13G2 Nx=1
xtm em vbn vss vss sg13_hv_nmos w=10u l=1u ng=1 m=6
xqs1 cs1 ckp es vss npn13G2 Nx=1
xqs2 cs2 ckn es vss npn13G2 Nx=1
xts es vbn vss vss sg13_hv_nmos w=10u l=1u ng=1 m=6
xum1 vcc vcc cm1 vss npn13G2 Nx=1
xum2 vcc vcc cm2 vss npn13G2 Nx=1
xus1 vcc vcc cs1 vss npn13G2 Nx=1
xus2 vcc vcc cs2 vss npn13G2 Nx=1
cwp ckp vss 20f ; 200 um from the route to the sampler
cwn ckn vss 20f ; 200 um from the route to the sampler
.ends ckload

* clock inputs of the next divider and a demultiplexer
* One pair with pairs times the emitter and 0.4 mA per pair stands in for that many latch
* clock pairs, so the followers see their base charge without simulating every latch.
.subckt pairload ckp ckn vbn vcc vss pairs=1
xq1 c1 ckp e vss npn13G2 Nx={pairs}
xq2 c2 ckn e vss npn13G2 Nx={pairs}
xt e vbn vss vss sg13_hv_nmos w=10u l=1u ng=1 m={4*pairs}
xu1 vcc vcc c1 vss npn13G2 Nx={pairs}
xu2 vcc vcc c2 vss npn13G2 Nx={pairs}
.ends pairload

* run timing, set again by the control section for each rate
.param period=125p cycles=3 offset=85p rate_high=0
.param dwell={cycles*period+period/64} start={8*period+offset} ramp=40p

* supplies, current meters and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vmi vcc vcci 0
vmb vcc vccb 0
ibias vcc vbn 100u
xmb vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 ; one unit tail at 100 uA
xcvbn vbn 0 cap_cmim w=40u l=40u ; 2.4 pF, as beside the bias block's diode
cw_vbn vbn 0 200f ; route along the clock blocks

* quadrature clocks through 50 ohm, CKQ a quarter period behind CKI
* Each side is a fundamental and a third harmonic of a sixth of its amplitude, 300 mV
* across with 13 V/ns at the crossing, as in the lane decks. A trapezoid's corners would
* cut the time step four times a period on every source. The sources hold their common
* mode until their first rising crossing, so that the operating point leaves every pair
* balanced. Otherwise the npn self-heating keeps a thermal offset through the whole transient.
.param amp={0.15/sqrt(3)*2}
vcm ckcm 0 {vcc-0.15}
vip1 srcip hip sin(0 {amp} {1/period} 10p)
vip3 hip ckcm sin(0 {amp/6} {3/period} 10p)
vin1 srcin hin sin(0 {-amp} {1/period} 10p)
vin3 hin ckcm sin(0 {-amp/6} {3/period} 10p)
vqp1 srcqp hqp sin(0 {amp} {1/period} {period/4+10p})
vqp3 hqp ckcm sin(0 {amp/6} {3/period} {period/4+10p})
vqn1 srcqn hqn sin(0 {-amp} {1/period} {period/4+10p})
vqn3 hqn ckcm sin(0 {-amp/6} {3/period} {period/4+10p})
rip srcip ckip 50
rin srcin ckin 50
rqp srcqp ckqp 50
rqn srcqn ckqn 50

* step the code through all 64 codes and back to code 0
* Each step lands about 30 ps after an output rising edge, and the dwell is one 64th
* of a period longer than whole periods, so every step keeps that place as the phase
* turns. A code is read on the last rising edge before the next step. At 8 GHz the
* dwell is three periods, so that the falling edge before the read edge, which sets
* the duty, also comes after the step has settled. At codes 16, 32, 48 and 0 the
* weight steps first and the sign follows one dwell later, once its weight is zero.
vw0 w0 0 pwl(0 0 {start+1*dwell} 0 {start+1*dwell+ramp} {vdd} {start+33*dwell} {vdd} {start+33*dwell+ramp} 0 {start+35*dwell} 0 {start+35*dwell+ramp} {vdd} {start+67*dwell} {vdd} {start+67*dwell+ramp} 0)
vw1 w1 0 pwl(0 0 {start+2*dwell} 0 {start+2*dwell+ramp} {vdd} {start+32*dwell} {vdd} {start+32*dwell+ramp} 0 {start+36*dwell} 0 {start+36*dwell+ramp} {vdd} {start+66*dwell} {vdd} {start+66*dwell+ramp} 0)
vw2 w2 0 pwl(0 0 {start+3*dwell} 0 {start+3*dwell+ramp} {vdd} {start+31*dwell} {vdd} {start+31*dwell+ramp} 0 {start+37*dwell} 0 {start+37*dwell+ramp} {vdd} {start+65*dwell} {vdd} {start+65*dwell+ramp} 0)
vw3 w3 0 pwl(0 0 {start+4*dwell} 0 {start+4*dwell+ramp} {vdd} {start+30*dwell} {vdd} {start+30*dwell+ramp} 0 {start+38*dwell} 0 {start+38*dwell+ramp} {vdd} {start+64*dwell} {vdd} {start+64*dwell+ramp} 0)
vw4 w4 0 pwl(0 0 {start+5*dwell} 0 {start+5*dwell+ramp} {vdd} {start+29*dwell} {vdd} {start+29*dwell+ramp} 0 {start+39*dwell} 0 {start+39*dwell+ramp} {vdd} {start+63*dwell} {vdd} {start+63*dwell+ramp} 0)
vw5 w5 0 pwl(0 0 {start+6*dwell} 0 {start+6*dwell+ramp} {vdd} {start+28*dwell} {vdd} {start+28*dwell+ramp} 0 {start+40*dwell} 0 {start+40*dwell+ramp} {vdd} {start+62*dwell} {vdd} {start+62*dwell+ramp} 0)
vw6 w6 0 pwl(0 0 {start+7*dwell} 0 {start+7*dwell+ramp} {vdd} {start+27*dwell} {vdd} {start+27*dwell+ramp} 0 {start+41*dwell} 0 {start+41*dwell+ramp} {vdd} {start+61*dwell} {vdd} {start+61*dwell+ramp} 0)
vw7 w7 0 pwl(0 0 {start+8*dwell} 0 {start+8*dwell+ramp} {vdd} {start+26*dwell} {vdd} {start+26*dwell+ramp} 0 {start+42*dwell} 0 {start+42*dwell+ramp} {vdd} {start+60*dwell} {vdd} {start+60*dwell+ramp} 0)
vw8 w8 0 pwl(0 0 {start+9*dwell} 0 {start+9*dwell+ramp} {vdd} {start+25*dwell} {vdd} {start+25*dwell+ramp} 0 {start+43*dwell} 0 {start+43*dwell+ramp} {vdd} {start+59*dwell} {vdd} {start+59*dwell+ramp} 0)
vw9 w9 0 pwl(0 0 {start+10*dwell} 0 {start+10*dwell+ramp} {vdd} {start+24*dwell} {vdd} {start+24*dwell+ramp} 0 {start+44*dwell} 0 {start+44*dwell+ramp} {vdd} {start+58*dwell} {vdd} {start+58*dwell+ramp} 0)
vw10 w10 0 pwl(0 0 {start+11*dwell} 0 {start+11*dwell+ramp} {vdd} {start+23*dwell} {vdd} {start+23*dwell+ramp} 0 {start+45*dwell} 0 {start+45*dwell+ramp} {vdd} {start+57*dwell} {vdd} {start+57*dwell+ramp} 0)
vw11 w11 0 pwl(0 0 {start+12*dwell} 0 {start+12*dwell+ramp} {vdd} {start+22*dwell} {vdd} {start+22*dwell+ramp} 0 {start+46*dwell} 0 {start+46*dwell+ramp} {vdd} {start+56*dwell} {vdd} {start+56*dwell+ramp} 0)
vw12 w12 0 pwl(0 0 {start+13*dwell} 0 {start+13*dwell+ramp} {vdd} {start+21*dwell} {vdd} {start+21*dwell+ramp} 0 {start+47*dwell} 0 {start+47*dwell+ramp} {vdd} {start+55*dwell} {vdd} {start+55*dwell+ramp} 0)
vw13 w13 0 pwl(0 0 {start+14*dwell} 0 {start+14*dwell+ramp} {vdd} {start+20*dwell} {vdd} {start+20*dwell+ramp} 0 {start+48*dwell} 0 {start+48*dwell+ramp} {vdd} {start+54*dwell} {vdd} {start+54*dwell+ramp} 0)
vw14 w14 0 pwl(0 0 {start+15*dwell} 0 {start+15*dwell+ramp} {vdd} {start+19*dwell} {vdd} {start+19*dwell+ramp} 0 {start+49*dwell} 0 {start+49*dwell+ramp} {vdd} {start+53*dwell} {vdd} {start+53*dwell+ramp} 0)
vw15 w15 0 pwl(0 0 {start+16*dwell} 0 {start+16*dwell+ramp} {vdd} {start+18*dwell} {vdd} {start+18*dwell+ramp} 0 {start+50*dwell} 0 {start+50*dwell+ramp} {vdd} {start+52*dwell} {vdd} {start+52*dwell+ramp} 0)
vsigni signi 0 pwl(0 {vdd} {start+17*dwell} {vdd} {start+17*dwell+ramp} 0 {start+51*dwell} 0 {start+51*dwell+ramp} {vdd})
vsignq signq 0 pwl(0 {vdd} {start+34*dwell} {vdd} {start+34*dwell+ramp} 0 {start+68*dwell} 0 {start+68*dwell+ramp} {vdd})

* rate bit and divider reset
vrate rate 0 {rate_high*vdd}
vrst rst 0 pwl(0 {vdd} {4*period+offset} {vdd} {4*period+offset+ramp} 0)

xip ckip ckin ckqp ckqn yp yn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 signi signq rate vbn vcci vdd 0 interp
xcb yp yn ckap ckan ckbp ckbn ckcp ckcn vbn vccb 0 clkbuf

* three samplers on a, two on b with p and n swapped
xla1 ckap ckan vbn vcc 0 ckload
xla2 ckap ckan vbn vcc 0 ckload
xla3 ckap ckan vbn vcc 0 ckload
xlb1 ckbn ckbp vbn vcc 0 ckload
xlb2 ckbn ckbp vbn vcc 0 ckload

* divider on c, with the next divider and both demultiplexers on its outputs
xdiv ckcp ckcn d4ip d4in d4qp d4qn d4ifp d4ifn d4qfp d4qfn rst vbn vcc vdd 0 div2
xld4i d4ifp d4ifn vbn vcc 0 pairload pairs=7
xld4q d4qfp d4qfn vbn vcc 0 pairload pairs=5

.control
set num_threads=1
set numdgt=10

* results kept across both runs in the constant plot
setplot const
let fails = 0
let phase = vector(65)
let phase_4g = vector(65)
let duty_code = vector(65)
let duty_worst = 0
let edge_worst = 0
let icc_ip = 0
let icc_cb = 0
let boundary_worst = 0
let slips = 0
let slot = vector(65)
let window_first = vector(4)
let code = 0
while code < 65
  let slot[$&code] = code + floor(code/16)
  let code = code + 1
end
let window_first[0] = 15
let window_first[1] = 32
let window_first[2] = 49
let window_first[3] = 66
let periods = vector(2)
let periods[0] = 125e-12
let periods[1] = 250e-12
let cycles = vector(2)
let cycles[0] = 3
let cycles[1] = 1
let offsets = vector(2)
let offsets[0] = 85e-12
let offsets[1] = 100e-12
let run = 0
let tper = 0
let tdwell = 0
let tstart = 0
let tstop = 0
let tbegin = 0
let tend = 0
let tlast = 0
let latency = 0
let bound = 0

while run < 2
  let tper = periods[$&run]
  let tdwell = cycles[$&run]*tper + tper/64
  let tstart = 8*tper + offsets[$&run]
  let tstop = tstart + 69*tdwell
  let cyc = cycles[$&run]
  let toffset = offsets[$&run]
  alterparam period = $&tper
  alterparam cycles = $&cyc
  alterparam offset = $&toffset
  alterparam rate_high = $&run
  reset

  * Let gmin stepping finish the operating point. Newton from zero sends the npn13G2
  * thermal nodes to NaN, and a transient operating point must run for 1 us because
  * the 100 uA bias line charges the tail gates for tens of ns.
  optran 1 1 1 1n 1u 0

  * step at most 5 ps
  * Against 2 ps, this moved the INL at tt by 0.06 degrees and the duty error by 0.02 ps.
  tran 1p $&tstop 0 5p

  let outdiff = v(ckap) - v(ckan)
  let ckdiff = v(ckcp) - v(ckcn)
  let divdiff = v(d4ifp) - v(d4ifn)

  * read every code in the last period before the next step
  let code = 0
  while code < 65
    let tfrom = tstart + slot[$&code]*tdwell + (cycles[$&run] - 0.5)*tper
    let trise = -1
    meas tran trise when outdiff=0 rise=1 td=$&tfrom > /dev/null
    if trise < 0
      let fails = fails + 1
    end
    let shifted = trise - 10e-12
    if run = 0
      let phase[$&code] = (shifted - tper*floor(shifted/tper))/tper*360
    else
      let phase_4g[$&code] = (shifted - tper*floor(shifted/tper))/tper*360
    end

    * duty, supply current and edges at 8 GHz
    if run = 0
      let tfrom = trise - tper
      let tfall = -1
      meas tran tfall when outdiff=0 fall=1 td=$&tfrom > /dev/null
      if tfall < 0
        let fails = fails + 1
      end
      let duty = abs(trise - tfall - tper/2)*1e12
      let duty_code[$&code] = duty
      if duty > duty_worst
        let duty_worst = duty
      end
      let iip = 0
      let icb = 0
      meas tran iip avg i(vmi) from=$&tfrom to=$&trise > /dev/null
      meas tran icb avg i(vmb) from=$&tfrom to=$&trise > /dev/null
      if iip = 0 or icb = 0
        let fails = fails + 1
      end
      if iip > icc_ip
        let icc_ip = iip
      end
      if icb > icc_cb
        let icc_cb = icb
      end
      foreach out a b c
        let edgediff = v(ck{$out}p) - v(ck{$out}n)
        let vtop = -1
        let vbot = 1
        let tup = -1
        let tdown = -1
        meas tran vtop max edgediff from=$&tfrom to=$&trise > /dev/null
        meas tran vbot min edgediff from=$&tfrom to=$&trise > /dev/null
        let v20 = vbot + 0.2*(vtop - vbot)
        let v80 = vbot + 0.8*(vtop - vbot)
        meas tran tup trig edgediff val=$&v20 rise=1 td=$&tfall targ edgediff val=$&v80 rise=1 td=$&tfall > /dev/null
        meas tran tdown trig edgediff val=$&v80 fall=1 td=$&tfrom targ edgediff val=$&v20 fall=1 td=$&tfrom > /dev/null
        if tup < 0 or tdown < 0 or vtop < vbot
          let fails = fails + 1
        end
        if tup*1e12 > edge_worst
          let edge_worst = tup*1e12
        end
        if tdown*1e12 > edge_worst
          let edge_worst = tdown*1e12
        end
      end
    end
    let code = code + 1
  end

  * step through every output edge around the quadrant boundaries
  let b = 0
  while b < 4
    let tbegin = tstart + window_first[$&b]*tdwell
    let tend = tbegin + 6*tdwell
    if tend > tstop - tper
      let tend = tstop - tper
    end
    let tfrom = tbegin - tper
    let tprev = -1
    meas tran tprev when outdiff=0 rise=1 td=$&tfrom > /dev/null
    if tprev < 0
      let fails = fails + 1
    end
    let tlast = tprev
    while tlast < tend
      let tfrom = tlast + tper/2
      let tnow = -1
      meas tran tnow when outdiff=0 rise=1 td=$&tfrom > /dev/null
      if tnow < 0
        let fails = fails + 1
        let tnow = tend
      end
      let step = abs(tnow - tlast - tper)/tper*360
      if step > boundary_worst
        let boundary_worst = step
      end
      let tlast = tnow
    end
    let b = b + 1
  end

  * check one divider step after every clock rising edge once reset is out
  let tfrom = 8*tper
  let tedge = -1
  meas tran tedge when ckdiff=0 rise=1 td=$&tfrom > /dev/null
  let tdiv = -1
  meas tran tdiv when divdiff=0 cross=1 td=$&tedge > /dev/null
  if tedge < 0 or tdiv < 0
    let fails = fails + 1
  end
  let latency = tdiv - tedge
  let bound = tstop - 2*tper
  while tedge < bound
    let tfrom = tedge + latency - tper/2
    let tfirst = -1
    meas tran tfirst when divdiff=0 cross=1 td=$&tfrom > /dev/null
    let tfrom = tfirst + 1e-12
    let tsecond = -1
    meas tran tsecond when divdiff=0 cross=1 td=$&tfrom > /dev/null
    if tfirst < 0 or tsecond < 0
      let fails = fails + 1
    end
    if abs(tfirst - tedge - latency) > tper/4 or tsecond < tedge + tper + latency - tper/4
      let slips = slips + 1
    end
    let tfrom = tedge + tper/2
    let tnext = -1
    meas tran tnext when ckdiff=0 rise=1 td=$&tfrom > /dev/null
    if tnext < 0
      let fails = fails + 1
      let tnext = bound
    end
    let tedge = tnext
  end
  let run = run + 1
end

if fails > 0
  echo "error: $&fails measurements failed"
  quit 1
end

* unwrap both phase sweeps
let run = 0
while run < 2
  if run = 0
    let unwrapped = phase
  else
    let unwrapped = phase_4g
  end
  let steps = vector(64)
  let code = 1
  while code < 65
    let prev = code - 1
    let step = unwrapped[$&code] - unwrapped[$&prev]
    let unwrapped[$&code] = unwrapped[$&code] - 360*floor((step + 180)/360)
    let steps[$&prev] = unwrapped[$&code] - unwrapped[$&prev]
    let code = code + 1
  end

  * count backward steps
  let backward = 0
  let code = 0
  while code < 64
    if steps[$&code] < 0
      let backward = backward + 1
    end
    let code = code + 1
  end

  * fit the best straight line
  let x = vector(64)
  let y = unwrapped[0,63]
  let xm = mean(x)
  let ym = mean(y)
  let slope = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
  let inl = vecmax(abs(y - ym - slope*(x - xm)))
  let dnl = vecmax(abs(steps - 360/64))
  let returned = abs(unwrapped[64] - unwrapped[0] - 360)
  if run = 0
    let unwrapped_8g = unwrapped
    let nonmonotonic_steps = backward
    let inl_deg = inl
    let dnl_deg = dnl
    let return_error_deg = returned
  else
    let nonmonotonic_steps_4g = backward
    let inl_4g_deg = inl
    let dnl_4g_deg = dnl
    let return_error_4g_deg = returned
  end
  let run = run + 1
end
* write both sweeps in degrees and the duty error in ps, one line per code
shell rm -f interp_codes.txt
let code = 0
while code < 65
  let first = unwrapped_8g[$&code]
  let second = unwrapped[$&code]
  let third = duty_code[$&code]
  echo "$&code $&first $&second $&third" >> interp_codes.txt
  let code = code + 1
end

let icc = (icc_ip + icc_cb)*1e3
let icc_ip = icc_ip*1e3
let icc_cb = icc_cb*1e3

echo "nonmonotonic_steps = $&nonmonotonic_steps"
echo "inl_deg = $&inl_deg"
echo "dnl_deg = $&dnl_deg"
echo "duty_error_ps = $&duty_worst"
echo "edge_ps = $&edge_worst"
echo "icc_ma = $&icc"
echo "icc_interp_ma = $&icc_ip"
echo "icc_clkbuf_ma = $&icc_cb"
echo "nonmonotonic_steps_4g = $&nonmonotonic_steps_4g"
echo "inl_4g_deg = $&inl_4g_deg"
echo "dnl_4g_deg = $&dnl_4g_deg"
echo "boundary_step_deg = $&boundary_worst"
echo "boundary_divider_slips = $&slips"
echo "return_error_deg = $&return_error_deg"
echo "return_error_4g_deg = $&return_error_4g_deg"
quit 0
.endc
.end
