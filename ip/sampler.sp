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

* decode the signs
xmthp thpos thneg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmthn thpos thneg vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmofp ofspos ofsneg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmofn ofspos ofsneg vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* raise the threshold
xmtp0 sum_p vbn thr_p0 vss sg13_hv_nmos w=0.648u l=3.2u ng=1 m=1 ; 2.1 uA, one LSB, sized where the narrow-width and short-channel shifts cancel over corners
xstp0 thr_p0 th0 thr_p0s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xgtp0 thr_p0s thpos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmtp1 sum_p vbn thr_p1 vss sg13_hv_nmos w=0.648u l=3.2u ng=1 m=2
xstp1 thr_p1 th1 thr_p1s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
xgtp1 thr_p1s thpos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
xmtp2 sum_p vbn thr_p2 vss sg13_hv_nmos w=0.648u l=3.2u ng=1 m=4
xstp2 thr_p2 th2 thr_p2s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4
xgtp2 thr_p2s thpos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4
xmtp3 sum_p vbn thr_p3 vss sg13_hv_nmos w=0.648u l=3.2u ng=1 m=8
xstp3 thr_p3 th3 thr_p3s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8
xgtp3 thr_p3s thpos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8
xmtp4 sum_p vbn thr_p4 vss sg13_hv_nmos w=0.648u l=3.2u ng=1 m=16
xstp4 thr_p4 th4 thr_p4s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16
xgtp4 thr_p4s thpos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16
xmtp5 sum_p vbn thr_p5 vss sg13_hv_nmos w=0.648u l=3.2u ng=1 m=32
xstp5 thr_p5 th5 thr_p5s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=32
xgtp5 thr_p5s thpos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=32
xmtp6 sum_p vbn thr_p6 vss sg13_hv_nmos w=0.648u l=3.2u ng=1 m=64
xstp6 thr_p6 th6 thr_p6s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=64
xgtp6 thr_p6s thpos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=64

* raise the trim
xmop0 sum_p vbn ofs_p0 vss sg13_hv_nmos w={0.4u-0.05u*mon} l={4.2u+0.5u*mon} ng=1 m=2 ; 2 mV with either degeneration, as two 1 mV units
xsop0 ofs_p0 ofs0 ofs_p0s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
xgop0 ofs_p0s ofspos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
xmop1 sum_p vbn ofs_p1 vss sg13_hv_nmos w={0.4u-0.05u*mon} l={4.2u+0.5u*mon} ng=1 m=4
xsop1 ofs_p1 ofs1 ofs_p1s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4
xgop1 ofs_p1s ofspos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4
xmop2 sum_p vbn ofs_p2 vss sg13_hv_nmos w={0.4u-0.05u*mon} l={4.2u+0.5u*mon} ng=1 m=8
xsop2 ofs_p2 ofs2 ofs_p2s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8
xgop2 ofs_p2s ofspos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8
xmop3 sum_p vbn ofs_p3 vss sg13_hv_nmos w={0.4u-0.05u*mon} l={4.2u+0.5u*mon} ng=1 m=16
xsop3 ofs_p3 ofs3 ofs_p3s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16
xgop3 ofs_p3s ofspos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16
xmop4 sum_p vbn ofs_p4 vss sg13_hv_nmos w={0.4u-0.05u*mon} l={4.2u+0.5u*mon} ng=1 m=32
xsop4 ofs_p4 ofs4 ofs_p4s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=32
xgop4 ofs_p4s ofspos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=32

* lower the threshold
xmtn0 sum_n vbn thr_n0 vss sg13_hv_nmos w=0.648u l=3.2u ng=1 m=1 ; 2.1 uA, one LSB, sized where the narrow-width and short-channel shifts cancel over corners
xstn0 thr_n0 th0 thr_n0s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xgtn0 thr_n0s thneg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmtn1 sum_n vbn thr_n1 vss sg13_hv_nmos w=0.648u l=3.2u ng=1 m=2
xstn1 thr_n1 th1 thr_n1s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
xgtn1 thr_n1s thneg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
xmtn2 sum_n vbn thr_n2 vss sg13_hv_nmos w=0.648u l=3.2u ng=1 m=4
xstn2 thr_n2 th2 thr_n2s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4
xgtn2 thr_n2s thneg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4
xmtn3 sum_n vbn thr_n3 vss sg13_hv_nmos w=0.648u l=3.2u ng=1 m=8
xstn3 thr_n3 th3 thr_n3s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8
xgtn3 thr_n3s thneg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8
xmtn4 sum_n vbn thr_n4 vss sg13_hv_nmos w=0.648u l=3.2u ng=1 m=16
xstn4 thr_n4 th4 thr_n4s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16
xgtn4 thr_n4s thneg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16
xmtn5 sum_n vbn thr_n5 vss sg13_hv_nmos w=0.648u l=3.2u ng=1 m=32
xstn5 thr_n5 th5 thr_n5s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=32
xgtn5 thr_n5s thneg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=32
xmtn6 sum_n vbn thr_n6 vss sg13_hv_nmos w=0.648u l=3.2u ng=1 m=64
xstn6 thr_n6 th6 thr_n6s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=64
xgtn6 thr_n6s thneg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=64

* lower the trim
xmon0 sum_n vbn ofs_n0 vss sg13_hv_nmos w={0.4u-0.05u*mon} l={4.2u+0.5u*mon} ng=1 m=2 ; 2 mV with either degeneration, as two 1 mV units
xson0 ofs_n0 ofs0 ofs_n0s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
xgon0 ofs_n0s ofsneg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
xmon1 sum_n vbn ofs_n1 vss sg13_hv_nmos w={0.4u-0.05u*mon} l={4.2u+0.5u*mon} ng=1 m=4
xson1 ofs_n1 ofs1 ofs_n1s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4
xgon1 ofs_n1s ofsneg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4
xmon2 sum_n vbn ofs_n2 vss sg13_hv_nmos w={0.4u-0.05u*mon} l={4.2u+0.5u*mon} ng=1 m=8
xson2 ofs_n2 ofs2 ofs_n2s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8
xgon2 ofs_n2s ofsneg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8
xmon3 sum_n vbn ofs_n3 vss sg13_hv_nmos w={0.4u-0.05u*mon} l={4.2u+0.5u*mon} ng=1 m=16
xson3 ofs_n3 ofs3 ofs_n3s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16
xgon3 ofs_n3s ofsneg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16
xmon4 sum_n vbn ofs_n4 vss sg13_hv_nmos w={0.4u-0.05u*mon} l={4.2u+0.5u*mon} ng=1 m=32
xson4 ofs_n4 ofs4 ofs_n4s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=32
xgon4 ofs_n4s ofsneg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=32

* wire loads
cw_qp qp vss 15f ; 150 um to the sel_mux
cw_qn qn vss 15f ; 150 um to the sel_mux
cw_pp pp vss 3f ; 30 um to the master
cw_pn pn vss 3f ; 30 um to the master
cw_mp mp vss 3f ; 30 um to the slave
cw_mn mn vss 3f ; 30 um to the slave
cw_sum_p sum_p vss 4f ; 40 um across the DAC
cw_sum_n sum_n vss 4f ; 40 um across the DAC

.ends sampler
