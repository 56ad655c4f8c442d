* interp
.subckt interp ckip ckin ckqp ckqn yp yn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 signi signq rate vbn vcc vdd vss

* Steering and sign switches are hv nmos with gates at vcc level. A 1.2 V gate
* leaves too little overdrive above the tail drains, so every control bit has
* its own level shifter. The gate drivers follow the slow pmos side of the
* shifter, so a cell reaches its new side before it leaves the old one.

* buffer I with its sign
xbt_i tail_i vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=8 ; 0.8 mA buffer tail
xbsp_i emit_pos_i pos_i tail_i vss sg13_hv_nmos w=8u l=0.45u ng=2 ; low drop at 0.8 mA
xbsn_i emit_neg_i neg_i tail_i vss sg13_hv_nmos w=8u l=0.45u ng=2 ; low drop at 0.8 mA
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

* shift signi
xinvp_signi signi_n signi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_signi signi_n signi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_signi shift_signi_n signi vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_signi shift_signi signi_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_signi shift_signi_n shift_signi vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_signi shift_signi shift_signi_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_signi pos_i shift_signi_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; drives the positive pair
xdrn_signi pos_i shift_signi_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; drives the positive pair
xdrpb_signi neg_i shift_signi vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; drives the crossed pair
xdrnb_signi neg_i shift_signi vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; drives the crossed pair

* buffer Q with its sign
xbt_q tail_q vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=8 ; 0.8 mA buffer tail
xbsp_q emit_pos_q pos_q tail_q vss sg13_hv_nmos w=8u l=0.45u ng=2 ; low drop at 0.8 mA
xbsn_q emit_neg_q neg_q tail_q vss sg13_hv_nmos w=8u l=0.45u ng=2 ; low drop at 0.8 mA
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

* shift signq
xinvp_signq signq_n signq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_signq signq_n signq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_signq shift_signq_n signq vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_signq shift_signq signq_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_signq shift_signq_n shift_signq vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_signq shift_signq shift_signq_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_signq pos_q shift_signq_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; drives the positive pair
xdrn_signq pos_q shift_signq_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; drives the positive pair
xdrpb_signq neg_q shift_signq vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; drives the crossed pair
xdrnb_signq neg_q shift_signq vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; drives the crossed pair

* shift rate
xinvp_rate rate_n rate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_rate rate_n rate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_rate shift_rate_n rate vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_rate shift_rate rate_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_rate shift_rate_n shift_rate vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_rate shift_rate shift_rate_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_rate rate_on shift_rate_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; drives the slew switches
xdrn_rate rate_on shift_rate_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; drives the slew switches

* sum I and Q
xcq1 yn bufip emit_i vss npn13G2 Nx=1 ; up to 1.6 mA, below the Kirk limit
xcq2 yp bufin emit_i vss npn13G2 Nx=1 ; up to 1.6 mA, below the Kirk limit
xcq3 yn bufqp emit_q vss npn13G2 Nx=1 ; up to 1.6 mA, below the Kirk limit
xcq4 yp bufqn emit_q vss npn13G2 Nx=1 ; up to 1.6 mA, below the Kirk limit
xcrp vcc yp vss rppd w=2u l=1.21u ; 190 ohm, 300 mV at 1.6 mA
xcrn vcc yn vss rppd w=2u l=1.21u ; 190 ohm, 300 mV at 1.6 mA
cw_emit_i emit_i vss 5f ; 50 um along the cells
cw_emit_q emit_q vss 5f ; 50 um along the cells
cw_yp yp vss 5f ; 50 um to clkbuf
cw_yn yn vss 5f ; 50 um to clkbuf

* steer cell 0
xct0 cell0 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq0 emit_q to_q0 cell0 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi0 emit_i to_i0 cell0 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w0 w0_n w0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w0 w0_n w0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w0 shift_w0_n w0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w0 shift_w0 w0_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w0 shift_w0_n shift_w0 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w0 shift_w0 shift_w0_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w0 to_q0 shift_w0_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w0 to_q0 shift_w0_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w0 to_i0 shift_w0 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w0 to_i0 shift_w0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I

* steer cell 1
xct1 cell1 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq1 emit_q to_q1 cell1 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi1 emit_i to_i1 cell1 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w1 w1_n w1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w1 w1_n w1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w1 shift_w1_n w1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w1 shift_w1 w1_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w1 shift_w1_n shift_w1 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w1 shift_w1 shift_w1_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w1 to_q1 shift_w1_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w1 to_q1 shift_w1_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w1 to_i1 shift_w1 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w1 to_i1 shift_w1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I

* steer cell 2
xct2 cell2 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq2 emit_q to_q2 cell2 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi2 emit_i to_i2 cell2 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w2 w2_n w2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w2 w2_n w2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w2 shift_w2_n w2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w2 shift_w2 w2_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w2 shift_w2_n shift_w2 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w2 shift_w2 shift_w2_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w2 to_q2 shift_w2_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w2 to_q2 shift_w2_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w2 to_i2 shift_w2 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w2 to_i2 shift_w2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I

* steer cell 3
xct3 cell3 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq3 emit_q to_q3 cell3 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi3 emit_i to_i3 cell3 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w3 w3_n w3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w3 w3_n w3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w3 shift_w3_n w3 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w3 shift_w3 w3_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w3 shift_w3_n shift_w3 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w3 shift_w3 shift_w3_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w3 to_q3 shift_w3_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w3 to_q3 shift_w3_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w3 to_i3 shift_w3 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w3 to_i3 shift_w3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I

* steer cell 4
xct4 cell4 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq4 emit_q to_q4 cell4 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi4 emit_i to_i4 cell4 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w4 w4_n w4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w4 w4_n w4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w4 shift_w4_n w4 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w4 shift_w4 w4_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w4 shift_w4_n shift_w4 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w4 shift_w4 shift_w4_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w4 to_q4 shift_w4_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w4 to_q4 shift_w4_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w4 to_i4 shift_w4 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w4 to_i4 shift_w4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I

* steer cell 5
xct5 cell5 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq5 emit_q to_q5 cell5 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi5 emit_i to_i5 cell5 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w5 w5_n w5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w5 w5_n w5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w5 shift_w5_n w5 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w5 shift_w5 w5_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w5 shift_w5_n shift_w5 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w5 shift_w5 shift_w5_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w5 to_q5 shift_w5_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w5 to_q5 shift_w5_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w5 to_i5 shift_w5 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w5 to_i5 shift_w5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I

* steer cell 6
xct6 cell6 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq6 emit_q to_q6 cell6 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi6 emit_i to_i6 cell6 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w6 w6_n w6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w6 w6_n w6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w6 shift_w6_n w6 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w6 shift_w6 w6_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w6 shift_w6_n shift_w6 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w6 shift_w6 shift_w6_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w6 to_q6 shift_w6_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w6 to_q6 shift_w6_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w6 to_i6 shift_w6 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w6 to_i6 shift_w6 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I

* steer cell 7
xct7 cell7 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq7 emit_q to_q7 cell7 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi7 emit_i to_i7 cell7 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w7 w7_n w7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w7 w7_n w7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w7 shift_w7_n w7 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w7 shift_w7 w7_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w7 shift_w7_n shift_w7 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w7 shift_w7 shift_w7_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w7 to_q7 shift_w7_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w7 to_q7 shift_w7_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w7 to_i7 shift_w7 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w7 to_i7 shift_w7 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I

* steer cell 8
xct8 cell8 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq8 emit_q to_q8 cell8 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi8 emit_i to_i8 cell8 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w8 w8_n w8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w8 w8_n w8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w8 shift_w8_n w8 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w8 shift_w8 w8_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w8 shift_w8_n shift_w8 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w8 shift_w8 shift_w8_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w8 to_q8 shift_w8_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w8 to_q8 shift_w8_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w8 to_i8 shift_w8 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w8 to_i8 shift_w8 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I

* steer cell 9
xct9 cell9 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq9 emit_q to_q9 cell9 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi9 emit_i to_i9 cell9 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w9 w9_n w9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w9 w9_n w9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w9 shift_w9_n w9 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w9 shift_w9 w9_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w9 shift_w9_n shift_w9 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w9 shift_w9 shift_w9_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w9 to_q9 shift_w9_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w9 to_q9 shift_w9_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w9 to_i9 shift_w9 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w9 to_i9 shift_w9 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I

* steer cell 10
xct10 cell10 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq10 emit_q to_q10 cell10 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi10 emit_i to_i10 cell10 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w10 w10_n w10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w10 w10_n w10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w10 shift_w10_n w10 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w10 shift_w10 w10_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w10 shift_w10_n shift_w10 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w10 shift_w10 shift_w10_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w10 to_q10 shift_w10_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w10 to_q10 shift_w10_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w10 to_i10 shift_w10 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w10 to_i10 shift_w10 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I

* steer cell 11
xct11 cell11 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq11 emit_q to_q11 cell11 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi11 emit_i to_i11 cell11 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w11 w11_n w11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w11 w11_n w11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w11 shift_w11_n w11 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w11 shift_w11 w11_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w11 shift_w11_n shift_w11 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w11 shift_w11 shift_w11_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w11 to_q11 shift_w11_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w11 to_q11 shift_w11_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w11 to_i11 shift_w11 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w11 to_i11 shift_w11 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I

* steer cell 12
xct12 cell12 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq12 emit_q to_q12 cell12 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi12 emit_i to_i12 cell12 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w12 w12_n w12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w12 w12_n w12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w12 shift_w12_n w12 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w12 shift_w12 w12_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w12 shift_w12_n shift_w12 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w12 shift_w12 shift_w12_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w12 to_q12 shift_w12_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w12 to_q12 shift_w12_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w12 to_i12 shift_w12 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w12 to_i12 shift_w12 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I

* steer cell 13
xct13 cell13 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq13 emit_q to_q13 cell13 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi13 emit_i to_i13 cell13 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w13 w13_n w13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w13 w13_n w13 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w13 shift_w13_n w13 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w13 shift_w13 w13_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w13 shift_w13_n shift_w13 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w13 shift_w13 shift_w13_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w13 to_q13 shift_w13_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w13 to_q13 shift_w13_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w13 to_i13 shift_w13 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w13 to_i13 shift_w13 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I

* steer cell 14
xct14 cell14 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq14 emit_q to_q14 cell14 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi14 emit_i to_i14 cell14 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w14 w14_n w14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w14 w14_n w14 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w14 shift_w14_n w14 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w14 shift_w14 w14_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w14 shift_w14_n shift_w14 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w14 shift_w14 shift_w14_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w14 to_q14 shift_w14_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w14 to_q14 shift_w14_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w14 to_i14 shift_w14 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w14 to_i14 shift_w14 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I

* steer cell 15
xct15 cell15 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 ; unit cell 100 uA
xcsq15 emit_q to_q15 cell15 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xcsi15 emit_i to_i15 cell15 vss sg13_hv_nmos w=2u l=0.45u ng=2 ; keeps the cell drain above 0.9 V
xinvp_w15 w15_n w15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
xinvn_w15 w15_n w15 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xlsn_w15 shift_w15_n w15 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsnb_w15 shift_w15 w15_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pmos at vdd 1.14 V, cold
xlsp_w15 shift_w15_n shift_w15 vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xlspb_w15 shift_w15 shift_w15_n vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1 ; weak latch load
xdrp_w15 to_q15 shift_w15_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to Q
xdrn_w15 to_q15 shift_w15_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to Q
xdrpb_w15 to_i15 shift_w15 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to I
xdrnb_w15 to_i15 shift_w15 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate to I
.ends interp
