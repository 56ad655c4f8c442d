* divide by two
.subckt div2 ckp ckn ip in qp qn ifp ifn qfp qfn rst vbn vcc vdd vss

* load the master
xrmp vcc ip vss rppd w=1u l=2.44u ; 270 mV at 0.39 mA
xrmn vcc in vss rppd w=1u l=2.44u

* track the inverted slave while ck is high
xqmtp in qn mt vss npn13G2 Nx=1 ; smallest emitter, lowest load at these currents
xqmtn ip qp mt vss npn13G2 Nx=1

* hold the master while ck is low
xqmhp in ip mh vss npn13G2 Nx=1
xqmhn ip in mh vss npn13G2 Nx=1

* steer the master tail
xqmct mt ckp tm vss npn13G2 Nx=1
xqmch mh ckn tm vss npn13G2 Nx=1
xmmt tm vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=4 ; 0.4 mA, toggles past 10 GHz with 30 fF on each output

* load the slave
xrsp vcc qp vss rppd w=1u l=2.44u ; 270 mV at 0.39 mA
xrsn vcc qn vss rppd w=1u l=2.44u

* track the master while ck is low
xqstp qn ip st vss npn13G2 Nx=1
xqstn qp in st vss npn13G2 Nx=1

* hold the slave while ck is high
xqshp qn qp sh vss npn13G2 Nx=1
xqshn qp qn sh vss npn13G2 Nx=1

* steer the slave tail
xqsct st ckn ts vss npn13G2 Nx=1
xqsch sh ckp ts vss npn13G2 Nx=1
xmst ts vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=4 ; 0.4 mA, same as the master

* invert rst
xmrn rstn rst vss vss sg13_lv_nmos w=0.5u l=0.13u ; VDD domain only
xmrp rstn rst vdd vdd sg13_lv_pmos w=1u l=0.13u

* shift rst to VCC
xmln reset rstn vss vss sg13_hv_nmos w=2u l=0.45u ; releases in about 140 ps
xmlnb resetn rst vss vss sg13_hv_nmos w=2u l=0.45u
xmlp reset resetn vcc vcc sg13_hv_pmos w=0.3u l=1u ; weak so that 1.14 V on the nmos gates wins
xmlpb resetn reset vcc vcc sg13_hv_pmos w=0.3u l=1u

* hold i and q low during reset
* With reset at VCC these transistors take the whole tail of each latch, so i and q
* stay low whatever ck does. If rst falls while ck is high, i rises at once instead
* of at the next ck rising edge.
xqrm ip reset tm vss npn13G2 Nx=1 ; carries the master tail only in reset
xqrs qp reset ts vss npn13G2 Nx=1 ; carries the slave tail only in reset

* buffer the outputs to follower level
xqfip vcc ip ifp vss npn13G2 Nx=1
xqfin vcc in ifn vss npn13G2 Nx=1
xqfqp vcc qp qfp vss npn13G2 Nx=1
xqfqn vcc qn qfn vss npn13G2 Nx=1
xmfip ifp vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3 ; 0.3 mA pulls down 40 fF wire and up to 20 clock bases
xmfin ifn vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3
xmfqp qfp vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3
xmfqn qfn vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3

* wire loads
cw_ip ip vss 30f ; 300 um to the cml2cmos
cw_in in vss 30f ; 300 um to the cml2cmos
cw_qp qp vss 30f ; 300 um to the cml2cmos
cw_qn qn vss 30f ; 300 um to the cml2cmos
cw_ifp ifp vss 40f ; 400 um to the clock inputs
cw_ifn ifn vss 40f ; 400 um to the clock inputs
cw_qfp qfp vss 40f ; 400 um to the clock inputs
cw_qfn qfn vss 40f ; 400 um to the clock inputs
cw_mt mt vss 2f ; 10 um
cw_mh mh vss 2f ; 10 um
cw_st st vss 2f ; 10 um
cw_sh sh vss 2f ; 10 um

.ends div2
