* bias currents, tail copy and wake
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2 vcc=2.5

.include ../ip/bias.sp

* supplies
vcc vcc 0 'vcc'
vdd vdd 0 'vdd'

* reference current from vdd
iref vdd iref 50u

* power down, low for the operating point, released at 20 ns in the transient
vpd pd 0 dc 0 pwl(0 'vdd' 20n 'vdd' 20.1n 0)

xbias iref pd vbn vcc vdd 0 bias

* unit tails at 0.3 V and 1.0 V
vd03 d03 0 0.3
vd10 d10 0 1.0
xunit03 d03 vbn 0 0 sg13_hv_nmos w=10u l=1u ng=1
xunit10 d10 vbn 0 0 sg13_hv_nmos w=10u l=1u ng=1

* lane load, 500 unit gates with drains at 0.5 V
* The unit gate is about 39 fF in this model, so 20 pF more brings the load to the 40 pF estimate.
vdload dload 0 0.5
xload dload vbn 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=500
cload vbn 0 20p

.control
set num_threads=1

* measure with pd low
op
let itail_ua_0v3 = -1e6*i(vd03)
let itail_ua_1v0 = -1e6*i(vd10)
let vbn_v = v(vbn)
let icc_ma = -1000*i(vcc)
let idd_ma = -1000*i(vdd)
echo "itail_ua_0v3 = $&itail_ua_0v3"
echo "itail_ua_1v0 = $&itail_ua_1v0"
echo "vbn_v = $&vbn_v"
echo "icc_ma = $&icc_ma"
echo "idd_ma = $&idd_ma"
let vbn_final = v(vbn)

* wake at 20 ns and time vbn into a 1 % band
tran 0.1n 800n 0 0.5n
let band = 0.01*op1.vbn_final
let outside = abs(v(vbn)-op1.vbn_final) - band
meas tran wake_end when outside=0 cross=last
let wake_settle_ns = 1e9*(wake_end-20n)
echo "wake_settle_ns = $&wake_settle_ns"

* read the powered-down state at the start of the transient
let icc_pd_ua = -1e6*i(vcc)[0]
let idd_pd_ua = -1e6*i(vdd)[0]
let vbn_pd_mv = 1000*v(vbn)[0]
echo "icc_pd_ua = $&icc_pd_ua"
echo "idd_pd_ua = $&idd_pd_ua"
echo "vbn_pd_mv = $&vbn_pd_mv"
.endc
.end
