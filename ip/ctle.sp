* ctle
.subckt ctle inp inn outp outn cal vbn vcc vdd vss

* amplify with peaking
xq1 outn inp e1 vss npn13G2 Nx=2 ; 3 mA, Nx=1 would lose 3 dB at 8 GHz to its ohmic drop
xq2 outp inn e2 vss npn13G2 Nx=2 ; 3 mA, Nx=1 would lose 3 dB at 8 GHz to its ohmic drop
xrc1 vcc outn vss rppd w=6u l=1.3u ; 67 ohm, 0.2 V drop at 3 mA
xrc2 vcc outp vss rppd w=6u l=1.3u ; 67 ohm, 0.2 V drop at 3 mA
xre e1 e2 vss rppd w=2u l=0.6u ; 112 ohm, -2.2 dB at low frequency
xce e1 e2 cap_cmim w=19u l=19u ; 540 fF, zero at 2.6 GHz for 7.8 dB of peaking at 8 GHz
cw_e1 e1 vss 5f ; 50 um along the tail array
cw_e2 e2 vss 5f ; 50 um along the tail array

* sink the tails
xt1 t1 vbn vss vss sg13_hv_nmos w=10u l=1u ng=1 m=30 ; 3 mA
xt2 t2 vbn vss vss sg13_hv_nmos w=10u l=1u ng=1 m=30 ; 3 mA
cw_t1 t1 vss 5f ; 50 um along the tail array
cw_t2 t2 vss 5f ; 50 um along the tail array

* steer the tails between the pairs
* The switches sit on the drain side, so vbn never moves when cal toggles.
xss1 e1 gsig t1 vss sg13_hv_nmos w=80u l=0.45u ng=8 ; about 30 ohm, keeps 0.3 V on the tail at ss_cold
xss2 e2 gsig t2 vss sg13_hv_nmos w=80u l=0.45u ng=8 ; about 30 ohm, keeps 0.3 V on the tail at ss_cold
xsd1 ed1 gdum t1 vss sg13_hv_nmos w=80u l=0.45u ng=8 ; matches xss1
xsd2 ed2 gdum t2 vss sg13_hv_nmos w=80u l=0.45u ng=8 ; matches xss2

* cancel the collector-base feedthrough
* Each output also carries an idle copy of the pair device, based from the opposite input.
* Under cal the pair is off but its bases are still driven, and the copies cancel that charge at the outputs.
xqx1 outn inn inn vss npn13G2 Nx=2 ; same junctions as xq1, emitter shorted
xqx2 outp inp inp vss npn13G2 Nx=2 ; same junctions as xq2, emitter shorted

* hold the outputs under cal
xqd1 outn mid ed1 vss npn13G2 Nx=2 ; matches xq1, takes its 3 mA under cal
xqd2 outp mid ed2 vss npn13G2 Nx=2 ; matches xq2, takes its 3 mA under cal
cw_ed1 ed1 vss 5f ; 50 um along the tail array
cw_ed2 ed2 vss 5f ; 50 um along the tail array

* take the input common mode for the dummy bases
xrm1 inp mid vss rppd w=0.5u l=10u ; 5.2 kohm, 1% of the termination
xrm2 inn mid vss rppd w=0.5u l=10u ; 5.2 kohm, 1% of the termination
xcm mid vss cap_cmim w=25u l=25u ; 950 fF, 2.5 ns with the two resistors
cw_mid mid vss 3f ; 30 um

* shift cal to vcc
* The capacitors preset the latch to the signal side while the supplies ramp up.
xinvp caln cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum inverter
xinvn caln cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum inverter
xlsn lsig cal vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb ldum caln vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp lsig ldum vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb ldum lsig vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlcs lsig vcc cap_cmim w=4u l=4u ; 25 fF, pulls lsig up with vcc
xlcd ldum vss cap_cmim w=4u l=4u ; 25 fF, holds ldum low

* drive the switch gates
xdsp gsig ldum vcc vcc sg13_hv_pmos w=12u l=0.45u ng=2 ; 0.4 pF of switch gates
xdsn gsig ldum vss vss sg13_hv_nmos w=6u l=0.45u ng=1
xddp gdum lsig vcc vcc sg13_hv_pmos w=12u l=0.45u ng=2
xddn gdum lsig vss vss sg13_hv_nmos w=6u l=0.45u ng=1
cw_gsig gsig vss 10f ; 100 um over the switches
cw_gdum gdum vss 10f ; 100 um over the switches

* load the outputs
cw_outp outp vss 25f ; 250 um to the five samplers
cw_outn outn vss 25f ; 250 um to the five samplers
.ends ctle
