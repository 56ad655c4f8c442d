* bias
.subckt bias iref pd vbn vcc vdd vss

* invert pd
* The cascode gate has its own inverter, so the timers' charging current never moves it.
xpdnp pdn pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpdnn pdn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdtp pdt pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpdtn pdt pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* take the reference current
xmrcas iref vdd rdrain vss sg13_hv_nmos w=5u l=0.5u ng=1 ; sets the copy's drain voltage on the reference too
xmref rdrain iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 50 uA
xmcopy cdrain iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=12 ; 600 uA
xmccas pgate pdn cdrain vss sg13_hv_nmos w=5u l=0.5u ng=1 m=12 ; off in pd
cw_iref iref vss 5f

* mirror into vcc
xmpin pgate pgate vcc vcc sg13_hv_pmos w=6u l=0.5u ng=1 m=6 ; 600 uA, sets the speed of pgate
xmpout top pgate vcc vcc sg13_hv_pmos w=6u l=0.5u ng=1 m=4 ; 400 uA into the vbn reference
cw_pgate pgate vss 10f

* make vbn with a cascoded diode
* The cascode holds the diode's drain near 0.4 V, in the middle of the tails' drain range, so the tails copy it over 0.3 to 1 V.
xrcas top vbn vss rppd w=1u l=1.66u ; 0.5 kohm, 0.2 V above vbn at 400 uA
xmcas vbn top mid vss sg13_hv_nmos w=30u l=0.5u ng=1 m=4 ; wide, so most of the drain level comes from VGS and not from the resistor's corner
xmdiode mid vbn vss vss sg13_hv_nmos w=10u l=1u ng=1 m=4 ; four units at 100 uA each
cw_mid mid vss 2f
cw_top top vss 2f

* boost slices, fifteen copies of the reference
* pgateb joins pgate during the boost and is pulled to vcc after it.
xtgn pgateb benh pgate vss sg13_hv_nmos w=20u l=0.45u ng=2
xtgp pgateb benbh pgate vcc sg13_hv_pmos w=40u l=0.45u ng=4
xsugb pgateb benoff vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4
xmpoutb topb pgateb vcc vcc sg13_hv_pmos w=6u l=0.5u ng=1 m=60 ; 6 mA
xrcasb topb vbnb vss rppd w=1u l=1.66u m=15 ; xrcas fifteen times over
xmcasb vbnb topb midb vss sg13_hv_nmos w=30u l=0.5u ng=1 m=60
xmdiodeb midb vbng vss vss sg13_hv_nmos w=10u l=1u ng=1 m=60

* join the boost slices to vbn
* The slices' own current balances at vbnb, so the drain join carries only the settling current and
* opening it leaves vbn alone. The gate join keeps the diodes' channel charge off vbn while the
* slices collapse, and the dummy takes back both joins' channel and overlap charge.
xsb vbnb benh vbn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 40 ohm
xsg vbng benh vbn vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 2.4 pF of diode gates in 0.2 ns
xsbd vbn benhn vbn vss sg13_hv_nmos w=95u l=0.45u ng=10 ; xsb and xsg put most of their channel charge on vbn, gate opposite
xsgr vbng benhn vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xsbip benhn benh vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1
xsbin benhn benh vss vss sg13_hv_nmos w=4u l=0.45u ng=1
cw_vbnb vbnb vss 5f
cw_vbng vbng vss 5f
cw_pgateb pgateb vss 10f

* time the kick and the boost
xrta pdt tmra vss rppd w=0.5u l=14u ; 7.3 kohm
xcta tmra vss cap_cmim w=11.5u l=11.5u ; 200 fF
xrsta tmra pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrtb pdt tmrb vss rppd w=0.5u l=70u ; 36 kohm
xctb tmrb vss cap_cmim w=14u l=14u ; 300 fF
xrstb tmrb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* kick while pd and tmra are low
xnkp1 nk1 pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnkp2 kickr tmra nk1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnkn1 kickr pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnkn2 kickr tmra vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xikp kickn kickr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xikn kickn kickr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xikbp kick kickn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; 0.2 pF of kick gate
xikbn kick kickn vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* boost while pd and tmrb are low
xnbp1 nb1 pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnbp2 benr tmrb nb1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnbn1 benr pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnbn2 benr tmrb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xibp benln benr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xibn benln benr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xibbp benl benln vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xibbn benl benln vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* pull pgate down at the start
* A pull on the gate lines for the first one to two nanoseconds runs every pmos hard, which brings
* vbn near its level, and the diodes then pull pgate back up.
xkick pgate kick vss vss sg13_hv_nmos w=100u l=0.45u ng=10

* shift the boost enable to vcc
xlsn lsn benl vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb ls benln vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp lsn ls vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb ls lsn vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
* Every output follows lsn, whose falling edge starts the boost at once. The rising edge that ends
* it is slow, which is harmless because the slices are isolated before their gates move.
xpdp lsnd lsn vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xpdn lsnd lsn vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpdbp lsd lsnd vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1
xpdbn lsd lsnd vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xdrp benh lsd vcc vcc sg13_hv_pmos w=16u l=0.45u ng=2
xdrn benh lsd vss vss sg13_hv_nmos w=8u l=0.45u ng=1
xdrbp benbh lsnd vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1
xdrbn benbh lsnd vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* end the boost after the gate join has opened
* benoff follows benbh, so the pull-up on pgateb never meets a closed join.
xdop benoff benbh vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1
xdon benoff benbh vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* power down
xpdvbn vbn pd vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; holds vbn at vss against the tail gates
xcvbn vbn vss cap_cmim w=20u l=20u ; 0.6 pF beside the bias
.ends bias
