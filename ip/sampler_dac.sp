* sampler_dac
.subckt sampler_dac sum_p sum_n th0 th1 th2 th3 th4 th5 th6 thneg ofs0 ofs1 ofs2 ofs3 ofs4 ofsneg vbn vdd vss mon=0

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
cw_sum_p sum_p vss 4f ; 40 um across the DAC
cw_sum_n sum_n vss 4f ; 40 um across the DAC

.ends sampler_dac
