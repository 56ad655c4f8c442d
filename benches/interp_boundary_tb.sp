* interp and clkbuf, code stepped across the quadrant boundary at 8 GHz
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2 vcc=2.5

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

* step the code 14, 15, 16, 17, 18 one cell at a time
* The sign of I falls 1 ns after w15 rises, once the I weight is zero.
vw0 w0 0 'vdd'
vw1 w1 0 'vdd'
vw2 w2 0 'vdd'
vw3 w3 0 'vdd'
vw4 w4 0 'vdd'
vw5 w5 0 'vdd'
vw6 w6 0 'vdd'
vw7 w7 0 'vdd'
vw8 w8 0 'vdd'
vw9 w9 0 'vdd'
vw10 w10 0 'vdd'
vw11 w11 0 'vdd'
vw12 w12 0 'vdd'
vw13 w13 0 'vdd'
vw14 w14 0 pwl(0 0 2n 0 2.05n 'vdd' 8n 'vdd' 8.05n 0)
vw15 w15 0 pwl(0 0 4n 0 4.05n 'vdd' 6n 'vdd' 6.05n 0)
vsigni signi 0 pwl(0 'vdd' 5n 'vdd' 5.05n 0)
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
tran 1p 10n 0 1p

* list every output edge after the settling time
let outdiff = v(ckap) - v(ckan)
let step_worst = 0
let period_min = 1
let count = 0
foreach dir rise fall
  let tprev = -1
  let n = 1
  let more = 1
  while more > 0
    let tedge = -1
    meas tran tedge when outdiff=0 $dir=$&n td=1n
    if tedge < 0
      let more = 0
    else
      if tprev > 0
        let period = tedge - tprev
        let count = count + 1
        if period < period_min
          let period_min = period
        end
        if abs(period - tper) > step_worst
          let step_worst = abs(period - tper)
        end
      end
      let tprev = tedge
      let n = n + 1
    end
  end
end

if count < 100
  echo "error: only $&count output periods found"
  quit 1
end
let step_worst = step_worst*1e12
let period_min = period_min*1e12
echo "periods_checked = $&count"
echo "boundary_step_ps = $&step_worst"
echo "min_period_ps = $&period_min"
quit 0
.endc
.end
