* cml2cmos
.subckt cml2cmos inp inn out vbn vcc vdd vss

* shift the inputs down two diode drops
xq1 vcc inp ep vss npn13G2 Nx=1 ; smallest emitter, light load on the data net
xq2 vcc inn en vss npn13G2 Nx=1 ; smallest emitter, light load on the data net
xq3 ep ep gp vss npn13G2 Nx=1 ; diode, one more vbe of shift
xq4 en en gn vss npn13G2 Nx=1 ; diode, one more vbe of shift
xm1 gp vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit sink, 100 uA drives the pmos gate fast
xm2 gn vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit sink, 100 uA drives the pmos gate fast

* bias the pmos tail
xm3 pb vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 ; half unit, 50 uA reference
xm4 pb pb vcc vcc sg13_hv_pmos w=8u l=1u ng=2 ; long l for mirror accuracy
xm5 tail pb vcc vcc sg13_hv_pmos w=16u l=1u ng=4 ; twice xm4, 100 uA tail

* steer the tail into ground loads
* The loads go to vss, not vdd, so the thin-oxide gates below never see a vcc-derived level.
* With vbn at vss the tail is off and both loads pull ap and an to vss.
xm6 an gp tail tail sg13_hv_pmos w=8u l=0.45u ng=4 ; 85/15 split for 0.3 V per gate
xm7 ap gn tail tail sg13_hv_pmos w=8u l=0.45u ng=4 ; 85/15 split for 0.3 V per gate
xr1 ap vss vss rppd w=0.5u l=24u ; 12.5 kohm, high level near 1 V at 85 uA
xr2 an vss vss rppd w=0.5u l=24u ; 12.5 kohm, high level near 1 V at 85 uA
xm8 ap an vss vss sg13_lv_nmos w=0.15u l=0.13u ; weak regeneration, well below the 85 uA swing
xm9 an ap vss vss sg13_lv_nmos w=0.15u l=0.13u ; weak regeneration, well below the 85 uA swing

* square up both phases
xm10 xp ap vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, keeps ap and an light
xm11 xp ap vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, keeps ap and an light
xm12 xn an vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, keeps ap and an light
xm13 xn an vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, keeps ap and an light

* average the two phases
* The cross-coupled pair pulls yp and yn into step, which cancels the trip-point error of
* the first inverters and holds the duty cycle near 50% at every corner.
xm14 yp xp vss vss sg13_lv_nmos w=0.25u l=0.13u ; fanout 2.5
xm15 yp xp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; fanout 2.5
xm16 yn xn vss vss sg13_lv_nmos w=0.25u l=0.13u ; fanout 2.5
xm17 yn xn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; fanout 2.5
xm18 yn yp vss vss sg13_lv_nmos w=0.2u l=0.13u ; just weaker than xm14 to xm17
xm19 yn yp latch vdd sg13_lv_pmos w=0.4u l=0.13u ; just weaker than xm14 to xm17
xm20 yp yn vss vss sg13_lv_nmos w=0.2u l=0.13u ; just weaker than xm14 to xm17
xm21 yp yn latch vdd sg13_lv_pmos w=0.4u l=0.13u ; just weaker than xm14 to xm17

* release the latch in power-down
* With vbn at vss both ap and an sit at vss, so xm14 and xm16 pull yp and yn low together
* and would fight the latch pull-ups. The header opens when neither ap nor an is high.
xm22 idle ap vss vss sg13_lv_nmos w=0.15u l=0.13u ; either high phase holds idle low
xm23 idle an vss vss sg13_lv_nmos w=0.15u l=0.13u ; either high phase holds idle low
xm24 idle vss vdd vdd sg13_lv_pmos w=0.15u l=2u ; a few uA, too slow to lift idle during a crossing
xm25 latch idle vdd vdd sg13_lv_pmos w=1u l=0.13u ; shared header, wide so the latch keeps its strength

* drive the output
* Two inverters from yp give out the polarity of inp and about 75 ps edges into 10 fF of
* wire and the deserialiser's clock buffer at ss_cold.
xm26 outb yp vss vss sg13_lv_nmos w=0.5u l=0.13u ; light load on yp
xm27 outb yp vdd vdd sg13_lv_pmos w=1.1u l=0.13u ; light load on yp
xm28 out outb vss vss sg13_lv_nmos w=1.5u l=0.13u ; fanout 3 into the output stage
xm29 out outb vdd vdd sg13_lv_pmos w=3.3u l=0.13u ; fanout 3 into the output stage

* balance the other phase
xm30 vss yn vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load only, matches xm26
xm31 vdd yn vdd vdd sg13_lv_pmos w=1.1u l=0.13u ; gate load only, matches xm27
.ends
