* interp
.subckt interp ckip ckin ckqp ckqn yp yn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 signi signq rate vbn vcc vdd vss

* The steering and sign switches are lv nmos driven straight from VDD logic, so a
* code step needs no level shifter. Each control bit drives one gate of its switch
* pair through one inverter and the other through two. Every driver pulls up hard,
* and the one-stage driver pulls down weakly, so in both directions the gate that
* takes the current is high before the other has fallen, and no cell or sign pair is
* left without a path. An npn cascode over each group of switches holds their drains
* near one VBE. A keep-alive current keeps every cascode and summing pair on after its
* last cell has left, so no lv drain floats up and an emptied pair lets go of its last
* cell about as fast as the others.

* buffer I with its sign
xbt_i tail_i vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=8 ; 0.8 mA buffer tail
xbsp_i sum_pos_i pos_i tail_i vss sg13_lv_nmos w=16u l=0.13u ng=4 ; leaves the tail 0.3 V at VDD 1.14 V
xbsn_i sum_neg_i neg_i tail_i vss sg13_lv_nmos w=16u l=0.13u ng=4 ; leaves the tail 0.3 V at VDD 1.14 V
xbkp_i emit_pos_i casc sum_pos_i vss npn13G2 Nx=1 ; cascode, keeps the switch drain near one VBE
xbkn_i emit_neg_i casc sum_neg_i vss npn13G2 Nx=1 ; cascode, keeps the switch drain near one VBE
xbap_i sum_pos_i vbn vss vss sg13_hv_nmos w=1u l=2u ng=1 ; 5 uA keeps the idle cascode on
xban_i sum_neg_i vbn vss vss sg13_hv_nmos w=1u l=2u ng=1 ; 5 uA keeps the idle cascode on
xbq1_i bufin ckip emit_pos_i vss npn13G2 Nx=1 ; 0.8 mA is near peak fT
xbq2_i bufip ckin emit_pos_i vss npn13G2 Nx=1 ; 0.8 mA is near peak fT
xbq3_i bufip ckip emit_neg_i vss npn13G2 Nx=1 ; crossed copy for the negative sign
xbq4_i bufin ckin emit_neg_i vss npn13G2 Nx=1 ; crossed copy for the negative sign
xbrp_i vcc bufip vss rppd w=2u l=1.67u ; 250 ohm, 200 mV keeps the core pairs soft
xbrn_i vcc bufin vss rppd w=2u l=1.67u ; 250 ohm, 200 mV keeps the core pairs soft
xbc_i bufip bufin cap_cmim w=6.8u l=6.8u ; 70 fF across, about 40 ps for 8 GHz
cw_bufip bufip vss 3f ; 30 um to the core
cw_bufin bufin vss 3f ; 30 um to the core

* slow buffer I further at 4 GHz
xbcp_i bufip slow_ip cap_cmim w=9.6u l=9.6u ; 140 fF doubles the time constant
xbcn_i bufin slow_in cap_cmim w=9.6u l=9.6u ; 140 fF doubles the time constant
xbwp_i slow_ip rate_on vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ; 90 ohm, small beside the 140 fF
xbwn_i slow_in rate_on vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ; 90 ohm, small beside the 140 fF

* steer signi
xinvp_signi signi_n signi vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; drives the positive driver
xinvn_signi signi_n signi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; drives the positive driver
xuppos_i pos_i signi_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; raises the positive pair gate in one fast stage
xdnpos_i pos_i signi_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; lowers it after the negative pair gate is up
xupneg_i neg_i signi vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; raises the negative pair gate straight from the port
xdnneg_i neg_i signi vss vss sg13_lv_nmos w=1u l=0.3u ng=1 ; weak, holds the gate up while the positive pair gate rises
cw_sum_pos_i sum_pos_i vss 1f ; 10 um
cw_sum_neg_i sum_neg_i vss 1f ; 10 um

* buffer Q with its sign
xbt_q tail_q vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=8 ; 0.8 mA buffer tail
xbsp_q sum_pos_q pos_q tail_q vss sg13_lv_nmos w=16u l=0.13u ng=4 ; leaves the tail 0.3 V at VDD 1.14 V
xbsn_q sum_neg_q neg_q tail_q vss sg13_lv_nmos w=16u l=0.13u ng=4 ; leaves the tail 0.3 V at VDD 1.14 V
xbkp_q emit_pos_q casc sum_pos_q vss npn13G2 Nx=1 ; cascode, keeps the switch drain near one VBE
xbkn_q emit_neg_q casc sum_neg_q vss npn13G2 Nx=1 ; cascode, keeps the switch drain near one VBE
xbap_q sum_pos_q vbn vss vss sg13_hv_nmos w=1u l=2u ng=1 ; 5 uA keeps the idle cascode on
xban_q sum_neg_q vbn vss vss sg13_hv_nmos w=1u l=2u ng=1 ; 5 uA keeps the idle cascode on
xbq1_q bufqn ckqp emit_pos_q vss npn13G2 Nx=1 ; 0.8 mA is near peak fT
xbq2_q bufqp ckqn emit_pos_q vss npn13G2 Nx=1 ; 0.8 mA is near peak fT
xbq3_q bufqp ckqp emit_neg_q vss npn13G2 Nx=1 ; crossed copy for the negative sign
xbq4_q bufqn ckqn emit_neg_q vss npn13G2 Nx=1 ; crossed copy for the negative sign
xbrp_q vcc bufqp vss rppd w=2u l=1.67u ; 250 ohm, 200 mV keeps the core pairs soft
xbrn_q vcc bufqn vss rppd w=2u l=1.67u ; 250 ohm, 200 mV keeps the core pairs soft
xbc_q bufqp bufqn cap_cmim w=6.8u l=6.8u ; 70 fF across, about 40 ps for 8 GHz
cw_bufqp bufqp vss 3f ; 30 um to the core
cw_bufqn bufqn vss 3f ; 30 um to the core

* slow buffer Q further at 4 GHz
xbcp_q bufqp slow_qp cap_cmim w=9.6u l=9.6u ; 140 fF doubles the time constant
xbcn_q bufqn slow_qn cap_cmim w=9.6u l=9.6u ; 140 fF doubles the time constant
xbwp_q slow_qp rate_on vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ; 90 ohm, small beside the 140 fF
xbwn_q slow_qn rate_on vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ; 90 ohm, small beside the 140 fF

* steer signq
xinvp_signq signq_n signq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; drives the positive driver
xinvn_signq signq_n signq vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; drives the positive driver
xuppos_q pos_q signq_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; raises the positive pair gate in one fast stage
xdnpos_q pos_q signq_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; lowers it after the negative pair gate is up
xupneg_q neg_q signq vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; raises the negative pair gate straight from the port
xdnneg_q neg_q signq vss vss sg13_lv_nmos w=1u l=0.3u ng=1 ; weak, holds the gate up while the positive pair gate rises
cw_sum_pos_q sum_pos_q vss 1f ; 10 um
cw_sum_neg_q sum_neg_q vss 1f ; 10 um

* shift rate
* rate is static, so its slow latching shifter stays.
xinvp_rate rate_n rate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_rate rate_n rate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_rate shift_rate_n rate vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_rate shift_rate rate_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_rate shift_rate_n shift_rate vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_rate shift_rate shift_rate_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_rate rate_on shift_rate_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; drives the slew switches
xdrn_rate rate_on shift_rate_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; drives the slew switches

* bias the cascodes at two VBE
xrk vcc casc vss rppd w=1u l=22u ; about 150 uA, brings the cascode bases up within 5 ns of power-up
xdk1 casc casc casc_mid vss npn13G2 Nx=1 ; tracks the cascode VBE
xdk2 casc_mid casc_mid vss vss npn13G2 Nx=1 ; sets the switch drains one VBE up
xck casc vss cap_cmim w=20u l=20u ; 0.6 pF holds the bases through a code step
cw_casc casc vss 5f ; 50 um along the cascodes

* sum I and Q
xcq1 yn bufip emit_i vss npn13G2 Nx=1 ; up to 1.6 mA, below the Kirk limit
xcq2 yp bufin emit_i vss npn13G2 Nx=1 ; up to 1.6 mA, below the Kirk limit
xcq3 yn bufqp emit_q vss npn13G2 Nx=1 ; up to 1.6 mA, below the Kirk limit
xcq4 yp bufqn emit_q vss npn13G2 Nx=1 ; up to 1.6 mA, below the Kirk limit
xcrp vcc yp vss rppd w=2u l=1.21u ; 190 ohm, 300 mV at 1.6 mA
xcrn vcc yn vss rppd w=2u l=1.21u ; 190 ohm, 300 mV at 1.6 mA
xkci emit_i casc sum_i vss npn13G2 Nx=1 ; cascode over the I switches
xkcq emit_q casc sum_q vss npn13G2 Nx=1 ; cascode over the Q switches
xkai sum_i vbn vss vss sg13_hv_nmos w=8u l=1u ng=2 ; keep-alive, about 80 uA, empties the sum node fast
xkaq sum_q vbn vss vss sg13_hv_nmos w=8u l=1u ng=2 ; keep-alive, about 80 uA, empties the sum node fast
cw_emit_i emit_i vss 1f ; 10 um to the cascode
cw_emit_q emit_q vss 1f ; 10 um to the cascode
cw_sum_i sum_i vss 5f ; 50 um along the cells
cw_sum_q sum_q vss 5f ; 50 um along the cells
cw_yp yp vss 5f ; 50 um to clkbuf
cw_yn yn vss 5f ; 50 um to clkbuf

* cancel the keep-alive currents
* Each dummy pair steers the same keep-alive current to the other output, so the
* keep-alive currents cancel at the outputs whatever the sign.
xcd1 yp bufip dummy_i vss npn13G2 Nx=1 ; crossed copy of xcq1
xcd2 yn bufin dummy_i vss npn13G2 Nx=1 ; crossed copy of xcq2
xcd3 yp bufqp dummy_q vss npn13G2 Nx=1 ; crossed copy of xcq3
xcd4 yn bufqn dummy_q vss npn13G2 Nx=1 ; crossed copy of xcq4
xkdi dummy_i vbn vss vss sg13_hv_nmos w=8u l=1u ng=2 ; matches xkai
xkdq dummy_q vbn vss vss sg13_hv_nmos w=8u l=1u ng=2 ; matches xkaq

* steer cell 0
xct0 cell0 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq0 sum_q to_q0 cell0 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi0 sum_i to_i0 cell0 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w0 w0_n w0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w0 w0_n w0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq0 to_q0 w0_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq0 to_q0 w0_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi0 to_i0 w0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni0 to_i0 w0 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises

* steer cell 1
xct1 cell1 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq1 sum_q to_q1 cell1 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi1 sum_i to_i1 cell1 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w1 w1_n w1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w1 w1_n w1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq1 to_q1 w1_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq1 to_q1 w1_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi1 to_i1 w1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni1 to_i1 w1 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises

* steer cell 2
xct2 cell2 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq2 sum_q to_q2 cell2 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi2 sum_i to_i2 cell2 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w2 w2_n w2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w2 w2_n w2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq2 to_q2 w2_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq2 to_q2 w2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi2 to_i2 w2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni2 to_i2 w2 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises

* steer cell 3
xct3 cell3 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq3 sum_q to_q3 cell3 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi3 sum_i to_i3 cell3 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w3 w3_n w3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w3 w3_n w3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq3 to_q3 w3_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq3 to_q3 w3_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi3 to_i3 w3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni3 to_i3 w3 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises

* steer cell 4
xct4 cell4 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq4 sum_q to_q4 cell4 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi4 sum_i to_i4 cell4 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w4 w4_n w4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w4 w4_n w4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq4 to_q4 w4_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq4 to_q4 w4_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi4 to_i4 w4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni4 to_i4 w4 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises

* steer cell 5
xct5 cell5 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq5 sum_q to_q5 cell5 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi5 sum_i to_i5 cell5 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w5 w5_n w5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w5 w5_n w5 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq5 to_q5 w5_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq5 to_q5 w5_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi5 to_i5 w5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni5 to_i5 w5 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises

* steer cell 6
xct6 cell6 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq6 sum_q to_q6 cell6 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi6 sum_i to_i6 cell6 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w6 w6_n w6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w6 w6_n w6 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq6 to_q6 w6_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq6 to_q6 w6_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi6 to_i6 w6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni6 to_i6 w6 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises

* steer cell 7
xct7 cell7 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq7 sum_q to_q7 cell7 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi7 sum_i to_i7 cell7 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w7 w7_n w7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w7 w7_n w7 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq7 to_q7 w7_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq7 to_q7 w7_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi7 to_i7 w7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni7 to_i7 w7 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises

* steer cell 8
xct8 cell8 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq8 sum_q to_q8 cell8 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi8 sum_i to_i8 cell8 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w8 w8_n w8 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w8 w8_n w8 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq8 to_q8 w8_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq8 to_q8 w8_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi8 to_i8 w8 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni8 to_i8 w8 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises

* steer cell 9
xct9 cell9 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq9 sum_q to_q9 cell9 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi9 sum_i to_i9 cell9 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w9 w9_n w9 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w9 w9_n w9 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq9 to_q9 w9_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq9 to_q9 w9_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi9 to_i9 w9 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni9 to_i9 w9 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises

* steer cell 10
xct10 cell10 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq10 sum_q to_q10 cell10 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi10 sum_i to_i10 cell10 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w10 w10_n w10 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w10 w10_n w10 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq10 to_q10 w10_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq10 to_q10 w10_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi10 to_i10 w10 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni10 to_i10 w10 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises

* steer cell 11
xct11 cell11 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq11 sum_q to_q11 cell11 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi11 sum_i to_i11 cell11 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w11 w11_n w11 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w11 w11_n w11 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq11 to_q11 w11_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq11 to_q11 w11_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi11 to_i11 w11 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni11 to_i11 w11 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises

* steer cell 12
xct12 cell12 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq12 sum_q to_q12 cell12 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi12 sum_i to_i12 cell12 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w12 w12_n w12 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w12 w12_n w12 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq12 to_q12 w12_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq12 to_q12 w12_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi12 to_i12 w12 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni12 to_i12 w12 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises

* steer cell 13
xct13 cell13 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq13 sum_q to_q13 cell13 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi13 sum_i to_i13 cell13 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w13 w13_n w13 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w13 w13_n w13 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq13 to_q13 w13_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq13 to_q13 w13_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi13 to_i13 w13 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni13 to_i13 w13 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises

* steer cell 14
xct14 cell14 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq14 sum_q to_q14 cell14 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi14 sum_i to_i14 cell14 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w14 w14_n w14 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w14 w14_n w14 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq14 to_q14 w14_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq14 to_q14 w14_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi14 to_i14 w14 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni14 to_i14 w14 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises

* steer cell 15
xct15 cell15 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq15 sum_q to_q15 cell15 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xcsi15 sum_i to_i15 cell15 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leaves the cell 0.3 V at VDD 1.14 V
xinvp_w15 w15_n w15 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the Q driver
xinvn_w15 w15_n w15 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives the Q driver
xupq15 to_q15 w15_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ; raises the Q gate in one fast stage
xdnq15 to_q15 w15_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lowers it after the I gate is up
xupi15 to_i15 w15 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; raises the I gate straight from the port
xdni15 to_i15 w15 vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ; weak, holds the I gate up while the Q gate rises
.ends interp
