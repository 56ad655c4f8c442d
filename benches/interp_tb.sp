* interp and clkbuf, 64 codes at 8 GHz
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
* The corner sets .temp, vdd and vcc, so the deck runs under signoff sim or signoff run.

.include ../ip/interp.sp
.include ../ip/clkbuf.sp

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

* supply, current meters and bias
vcc vcc 0 'vcc'
vdd vdd 0 'vdd'
vmi vcc vcci 0
vmb vcc vccb 0
ibias vcc vbn 100u
xmb vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=1

* quadrature clocks through 50 ohm, CKQ 31.25 ps behind CKI
* The clocks start from their common mode so that the operating point leaves
* every pair balanced. Otherwise the npn self-heating keeps a thermal offset
* through the whole transient.
vip srcip 0 pwl(0 'vcc-0.15' 10p 'vcc-0.15' 20p 'vcc' 62.5p 'vcc' 82.5p 'vcc-0.3' 125p 'vcc-0.3' 145p 'vcc') r=20p
vin srcin 0 pwl(0 'vcc-0.15' 10p 'vcc-0.15' 20p 'vcc-0.3' 62.5p 'vcc-0.3' 82.5p 'vcc' 125p 'vcc' 145p 'vcc-0.3') r=20p
vqp srcqp 0 pwl(0 'vcc-0.15' 41.25p 'vcc-0.15' 51.25p 'vcc' 93.75p 'vcc' 113.75p 'vcc-0.3' 156.25p 'vcc-0.3' 176.25p 'vcc') r=51.25p
vqn srcqn 0 pwl(0 'vcc-0.15' 41.25p 'vcc-0.15' 51.25p 'vcc-0.3' 93.75p 'vcc-0.3' 113.75p 'vcc' 156.25p 'vcc' 176.25p 'vcc-0.3') r=51.25p
rip srcip ckip 50
rin srcin ckin 50
rqp srcqp ckqp 50
rqn srcqn ckqn 50

* code lines
vw0 w0 0 0
vw1 w1 0 0
vw2 w2 0 0
vw3 w3 0 0
vw4 w4 0 0
vw5 w5 0 0
vw6 w6 0 0
vw7 w7 0 0
vw8 w8 0 0
vw9 w9 0 0
vw10 w10 0 0
vw11 w11 0 0
vw12 w12 0 0
vw13 w13 0 0
vw14 w14 0 0
vw15 w15 0 0
vsigni signi 0 'vdd'
vsignq signq 0 'vdd'
vrate rate 0 0

xip ckip ckin ckqp ckqn yp yn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 signi signq rate vbn vcci vdd 0 interp
xcb yp yn ckap ckan ckbp ckbn ckcp ckcn vbn vccb 0 clkbuf

* three samplers on a, two on b with p and n swapped, the divider on c
xla1 ckap ckan vbn vcc 0 ckload
xla2 ckap ckan vbn vcc 0 ckload
xla3 ckap ckan vbn vcc 0 ckload
xlb1 ckbn ckbp vbn vcc 0 ckload
xlb2 ckbn ckbp vbn vcc 0 ckload
xlc1 ckcp ckcn vbn vcc 0 ckload

.control
set num_threads=1
let tper = 125e-12
let code_first = 0
let code_last = 63
let fails = 0

* keep the results in the constant plot
op
let vhi = v(vdd)
setplot const
let vhi = op1.vhi
let phase = vector(64)
let delay = vector(64)
let duty_worst = 0
let edge_worst = 0
let icc_ip = 0
let icc_cb = 0
destroy all
shell rm -f interp_codes.txt

* step through the codes
let code = code_first
while code <= code_last
  let quad = floor(code/16)
  let k = code - 16*quad
  if quad = 1 or quad = 3
    let k = 16 - k
  end
  let j = 0
  while j < 16
    if j < k
      alter vw$&j dc = $&vhi
    else
      alter vw$&j dc = 0
    end
    let j = j + 1
  end
  if quad = 0 or quad = 3
    alter vsigni dc = $&vhi
  else
    alter vsigni dc = 0
  end
  if quad < 2
    alter vsignq dc = $&vhi
  else
    alter vsignq dc = 0
  end
  tran 1p 680p 0 1p

  * find one output period after the settling time
  let srcdiff = v(srcip) - v(srcin)
  let outdiff = v(ckap) - v(ckan)
  let tref = -1
  let tout = -1
  let tfall = -1
  let tnext = -1
  meas tran tref when srcdiff=0 rise=1 td=300p
  meas tran tout when outdiff=0 rise=1 td=$&tref
  meas tran tfall when outdiff=0 fall=1 td=$&tout
  meas tran tnext when outdiff=0 rise=1 td=$&tfall
  if tref < 0 or tout < 0 or tfall < 0 or tnext < 0
    let fails = fails + 1
  end
  let delay[$&code] = (tout - tref)*1e12
  let phase[$&code] = (tout - tref)/tper*360
  let duty = abs((tfall - tout) - (tnext - tout)/2)*1e12
  if duty > duty_worst
    let duty_worst = duty
  end

  * average the supply currents over that period
  let iip = 0
  let icb = 0
  meas tran iip avg i(vmi) from=$&tout to=$&tnext
  meas tran icb avg i(vmb) from=$&tout to=$&tnext
  if iip = 0 or icb = 0
    let fails = fails + 1
  end
  if iip > icc_ip
    let icc_ip = iip
  end
  if icb > icc_cb
    let icc_cb = icb
  end

  * measure 20 to 80 % edges at every output
  let edge_code = 0
  foreach out a b c
    let edgediff = v(ck{$out}p) - v(ck{$out}n)
    let vtop = -1
    let vbot = 1
    let trise = -1
    let tdrop = -1
    meas tran vtop max edgediff from=$&tout to=$&tnext
    meas tran vbot min edgediff from=$&tout to=$&tnext
    let v20 = vbot + 0.2*(vtop - vbot)
    let v80 = vbot + 0.8*(vtop - vbot)
    meas tran trise trig edgediff val=$&v20 rise=1 td=$&tfall targ edgediff val=$&v80 rise=1 td=$&tfall
    meas tran tdrop trig edgediff val=$&v80 fall=1 td=$&tout targ edgediff val=$&v20 fall=1 td=$&tout
    if trise < 0 or tdrop < 0 or vtop < vbot
      let fails = fails + 1
    end
    if trise*1e12 > edge_code
      let edge_code = trise*1e12
    end
    if tdrop*1e12 > edge_code
      let edge_code = tdrop*1e12
    end
  end
  if edge_code > edge_worst
    let edge_worst = edge_code
  end

  let dps = delay[$&code]
  echo "code $&code delay_ps $&dps edge_ps $&edge_code duty_ps $&duty"
  destroy all
  let code = code + 1
end

if fails > 0
  echo "error: $&fails measurements failed"
  quit 1
end

* unwrap the phases, closing 63 back to 0
if code_first = 0 and code_last = 63
  let unwrapped = phase
  let steps = vector(64)
  let code = 1
  while code < 64
    let prev = code - 1
    let step = phase[$&code] - unwrapped[$&prev]
    let unwrapped[$&code] = phase[$&code] - 360*floor((step + 180)/360)
    let steps[$&prev] = unwrapped[$&code] - unwrapped[$&prev]
    let code = code + 1
  end
  let step = phase[0] - unwrapped[63]
  let steps[63] = step - 360*floor((step + 180)/360)

  * count backward steps
  let nonmono = 0
  let code = 0
  while code < 64
    if steps[$&code] < 0
      let nonmono = nonmono + 1
    end
    let code = code + 1
  end

  * fit the best straight line
  let x = vector(64)
  let xm = mean(x)
  let ym = mean(unwrapped)
  let slope = mean((x - xm)*(unwrapped - ym))/mean((x - xm)*(x - xm))
  let resid = unwrapped - ym - slope*(x - xm)
  let inl = vecmax(abs(resid))
  let dnl = vecmax(abs(steps - 360/64))
  let icc = (icc_ip + icc_cb)*1e3
  let icc_ip = icc_ip*1e3
  let icc_cb = icc_cb*1e3

  * write the unwrapped delays, one line per code
  let code = 0
  while code < 64
    let dps = unwrapped[$&code]/360*tper*1e12
    echo "$&code $&dps" >> interp_codes.txt
    let code = code + 1
  end

  echo "nonmonotonic_steps = $&nonmono"
  echo "inl_deg = $&inl"
  echo "dnl_deg = $&dnl"
  echo "duty_error_ps = $&duty_worst"
  echo "edge_ps = $&edge_worst"
  echo "icc_ma = $&icc"
  echo "icc_interp_ma = $&icc_ip"
  echo "icc_clkbuf_ma = $&icc_cb"
end
quit 0
.endc
.end
