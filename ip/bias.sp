* bias
.subckt bias iref pd vbn vcc vdd vss

* take the reference current
xmref iref iref vss vss sg13_hv_nmos w=20u l=2u ng=2 ; 50 uA, long to track the copy's higher drain
xmcopy pgate iref vss vss sg13_hv_nmos w=20u l=2u ng=2 m=2 ; 100 uA into the pmos mirror

* mirror into vcc
xmpin pgate pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=2 ; 100 uA, long for matching
xmpout top pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=2 m=6 ; 600 uA into the vbn reference, for a fast wake

* make vbn with a cascoded diode
* The cascode holds the diode's drain near 0.45 V, in the middle of the tails' drain range, so the tails copy it over 0.3 to 1 V.
xrcas top vbn vss rppd w=1u l=3.45u ; 0.97 kohm, 0.58 V above vbn at 600 uA
xmcas vbn top mid vss sg13_hv_nmos w=10u l=1u ng=1 m=6 ; cascode of the diode
xmdiode mid vbn vss vss sg13_hv_nmos w=10u l=1u ng=1 m=6 ; six units at 100 uA each
xcvbn vbn vss cap_cmim w=40u l=40u ; 2.4 pF beside the tail gates
cw_mid mid vss 2f
cw_top top vss 2f

* power down
xpdref iref pd vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ; sinks IREF, mirror off
xpdvbn vbn pd vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; holds vbn at vss against the tail gates
.ends bias
