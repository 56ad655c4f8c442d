* sel_force
.subckt sel_force force value force_a force_b vbn vcc vdd vss

* decode force and value
xmvp value_n value vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmvn value_n value vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmap1 pick_a_n force vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmap2 pick_a_n value vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xman1 pick_a_n force stack_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xman2 stack_a value vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmbp1 pick_b_n force vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmbp2 pick_b_n value_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmbn1 pick_b_n force stack_b vss sg13_lv_nmos w=1u l=0.13u ng=1
xmbn2 stack_b value_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmaip pick_a pick_a_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmain pick_a pick_a_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmbip pick_b pick_b_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmbin pick_b pick_b_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* shift the picks to vcc
* The pull-ups are resistors and not a latch. While VDD is down or force is low the shifter
* outputs follow vcc, so the override stays off through a power-up.
xmla shift_a_n pick_a vss vss sg13_hv_nmos w=10u l=0.45u ng=2 ; 0.2 mA at ss_hot with a 1.14 V gate, five times the pull-up
xrla vcc shift_a_n vss rppd w=0.5u l=95u ; 50 kohm, draws current only while forced
xmlb shift_b_n pick_b vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xrlb vcc shift_b_n vss rppd w=0.5u l=95u

* drive the level shifting diodes
xmdap drive_a shift_a_n vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 ; wide, so it drops little of the forced level
xmdan drive_a shift_a_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmdbp drive_b shift_b_n vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1
xmdbn drive_b shift_b_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* drop one small-current VBE below vcc
* The diodes run 8 emitters at 4 uA plus the override base current, against one emitter at 0.2 mA
* in the select followers, so the forced base sits 120 to 180 mV above the live select.
* The diodes take their collector from the driver and not from vcc, so a fast vcc ramp does not
* couple into the driver through their collector-base capacitance.
xqda drive_a drive_a force_a vss npn13G2 Nx=8
xqdb drive_b drive_b force_b vss npn13G2 Nx=8
xmda force_a vbn vss vss sg13_hv_nmos w=1u l=4.6u ng=1 m=2 ; 4 uA
xmdb force_b vbn vss vss sg13_hv_nmos w=1u l=4.6u ng=1 m=2

* hold the override off
* The clamps keep the override bases at vss without help from vbn, which comes up late.
xmca force_a shift_a_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmcb force_b shift_b_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* wire loads
cw_force_a force_a vss 4f ; 20 um from the shifter to the override pair
cw_force_b force_b vss 4f ; 20 um from the shifter to the override pair
cw_shift_a_n shift_a_n vss 1f
cw_shift_b_n shift_b_n vss 1f

.ends sel_force
