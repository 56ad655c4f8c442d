* sampler
.subckt sampler dp dn ckp ckn qp qn th0 th1 th2 th3 th4 th5 th6 thneg ofs0 ofs1 ofs2 ofs3 ofs4 ofsneg vbn vcc vdd vss mon=0

* load the preamplifier
xrpp vcc pp vss rppd w=2u l=2.66u ; 380 ohm, full tail plus full tap DAC stays under 0.3 V
xrpn vcc pn vss rppd w=2u l=2.66u

* compare the data with the threshold
xqap pn dp emit_p vss npn13G2 Nx=1
xqan pp dn emit_n vss npn13G2 Nx=1
xrep emit_p tail_a vss rppd w=1u l={2.983u+0.954u*mon} ; sets the LSB, 2 mV or 2.5 mV with mon
xren emit_n tail_a vss rppd w=1u l={2.983u+0.954u*mon}
xmta tail_a vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 ; 0.5 mA, keeps the full tap and trim DAC current under 0.7 of the tail

* isolate the DAC from the preamplifier outputs
xmcp pp vcc sum_p vss sg13_hv_nmos w=2.0u l=0.45u ng=1 ; gate at vcc hides the DAC drains
xmcn pn vcc sum_n vss sg13_hv_nmos w=2.0u l=0.45u ng=1

* load the master
xrmp vcc mp vss rppd w=2u l=2.816u ; 400 ohm, 200 mV swing
xrmn vcc mn vss rppd w=2u l=2.816u

* track the preamplifier while ckn is high
xqmp mn pp track_m vss npn13G2 Nx=1
xqmn mp pn track_m vss npn13G2 Nx=1
xqyp mp pp pp vss npn13G2 Nx=1 ; collector-base junction only, cancels the master kickback
xqyn mn pn pn vss npn13G2 Nx=1

* hold the master while ckp is high
xqlp mn mp latch_m vss npn13G2 Nx=1
xqln mp mn latch_m vss npn13G2 Nx=1

* steer the master tail
xqtm track_m ckn tail_m vss npn13G2 Nx=1
xqhm latch_m ckp tail_m vss npn13G2 Nx=1
xmtm tail_m vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 ; 0.5 mA

* load the slave
xrsp vcc qp vss rppd w=2u l=1.62u ; 245 ohm, under 0.3 V swing at the slow corner where rppd is 9% high
xrsn vcc qn vss rppd w=2u l=1.62u

* pass the master while ckp is high
xqsp qn mp pass_s vss npn13G2 Nx=1
xqsn qp mn pass_s vss npn13G2 Nx=1
xcxp qp mp cap_cmim w=1.2u l=1.2u ; 2.35 fF, cancels the pass pair's kickback so the last decision does not tilt the master
xcxn qn mn cap_cmim w=1.2u l=1.2u

* hold the slave while ckn is high
xqkp qn qp latch_s vss npn13G2 Nx=1
xqkn qp qn latch_s vss npn13G2 Nx=1

* steer the slave tail
xqcp pass_s ckp tail_s vss npn13G2 Nx=1
xqcn latch_s ckn tail_s vss npn13G2 Nx=1
xmts tail_s vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=10 ; 1 mA

* threshold and trim DAC
xdac sum_p sum_n th0 th1 th2 th3 th4 th5 th6 thneg ofs0 ofs1 ofs2 ofs3 ofs4 ofsneg vbn vdd vss sampler_dac mon={mon}

* wire loads
cw_qp qp vss 15f ; 150 um to the select mux
cw_qn qn vss 15f ; 150 um to the select mux
cw_pp pp vss 3f ; 30 um to the master
cw_pn pn vss 3f ; 30 um to the master
cw_mp mp vss 3f ; 30 um to the slave
cw_mn mn vss 3f ; 30 um to the slave

.ends sampler
