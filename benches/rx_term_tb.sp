* rx_term termination, common mode and pad load
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
* The corner sets .temp, vdd and vcc, so the deck runs under signoff sim.

.include ../ip/rx_term.sp

* supplies, the load on a supply of its own
vcc vcc 0 'vcc'
vccload vccload 0 'vcc'
ibias vccload vbn 100u
xmb vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=1

* device under test
xterm padp padn vtt vcc 0 rx_term

* probe each pad through a DC block, +-0.5 V differential
vprobep probep 0 dc 0 ac 0.5
vproben proben 0 dc 0 ac 0.5 180
cblockp probep padp 1
cblockn proben padn 1

* stand-in for the CTLE input pair, 2 mA per side with degeneration
vsensep padp basep 0
vsensen padn basen 0
xqp colln basep emitp 0 npn13G2 Nx=2
xqn collp basen emitn 0 npn13G2 Nx=2
xtailp emitp vbn 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=20
xtailn emitn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=20
xdegen emitp emitn 0 rppd w=1u l=0.5u
xloadp vccload collp 0 rppd w=2u l=1u
xloadn vccload colln 0 rppd w=2u l=1u

.control
set num_threads=1

* read vtt and the supply current
op
let vtt_v = v(vtt)
let icc_ma = -1000*i(vcc)
let vpadp = v(padp)
let vpadn = v(padn)
echo "vtt_v = $&vtt_v"
echo "icc_ma = $&icc_ma"
echo "vpadp_v = $&vpadp"
echo "vpadn_v = $&vpadn"

* Subtract the stand-in's own current so that only rx_term is measured.
ac lin 1 1meg 1meg
let ip = -i(vprobep) - i(vsensep)
let rdiff_ohm = real((v(padp)-v(padn))/ip)
echo "rdiff_ohm = $&rdiff_ohm"

* read each pad's capacitance at 8 GHz
ac lin 1 8g 8g
let ip = -i(vprobep) - i(vsensep)
let in = -i(vproben) - i(vsensen)
let cpadp = 1e15*imag(ip/v(padp))/(2*3.14159265*8g)
let cpadn = 1e15*imag(in/v(padn))/(2*3.14159265*8g)
let cpad_esd_ff = max(cpadp, cpadn)
echo "cpad_esd_ff = $&cpad_esd_ff"
.endc
.end
