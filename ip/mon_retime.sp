* monitor retimer
.subckt mon_retime dp dn ckp ckn qp qn vbn vcc vss

* capture on ck rising
xrmp vcc mp vss rppd w=1u l=3.34u ; 270 mV at 0.3 mA
xrmn vcc mn vss rppd w=1u l=3.34u
xqmtp mn dp mt vss npn13G2 Nx=1 ; smallest emitter, lowest load at these currents
xqmtn mp dn mt vss npn13G2 Nx=1
xqmhp mn mp mh vss npn13G2 Nx=1
xqmhn mp mn mh vss npn13G2 Nx=1
xqmct mt ckn me vss npn13G2 Nx=1
xqmch mh ckp me vss npn13G2 Nx=1
xmm me vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3 ; 0.3 mA to follow 125 ps bits

* drive q
xrsp vcc qp vss rppd w=1u l=3.34u ; 270 mV at 0.3 mA
xrsn vcc qn vss rppd w=1u l=3.34u
xqstp qn mp st vss npn13G2 Nx=1
xqstn qp mn st vss npn13G2 Nx=1
xqshp qn qp sh vss npn13G2 Nx=1
xqshn qp qn sh vss npn13G2 Nx=1
xqsct st ckp se vss npn13G2 Nx=1
xqsch sh ckn se vss npn13G2 Nx=1
xms se vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3 ; 0.3 mA into the 40 fF line

* wire loads
cw_mp mp vss 2f ; 20 um
cw_mn mn vss 2f ; 20 um
cw_qp qp vss 30f ; 300 um to the cml2cmos
cw_qn qn vss 30f ; 300 um to the cml2cmos

.ends mon_retime
