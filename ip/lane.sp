* lane
.subckt lane PADP PADN CKIP CKIN CKQP CKQN REFCLK IREF VCC VDD VSS ofs0_0 ofs0_1 ofs0_2 ofs0_3 ofs0_4
+ ofs0_5 ofs1_0 ofs1_1 ofs1_2 ofs1_3 ofs1_4 ofs1_5 ofs2_0 ofs2_1 ofs2_2 ofs2_3 ofs2_4 ofs2_5 ofs3_0
+ ofs3_1 ofs3_2 ofs3_3 ofs3_4 ofs3_5 ofs4_0 ofs4_1 ofs4_2 ofs4_3 ofs4_4 ofs4_5 tap_even0 tap_even1
+ tap_even2 tap_even3 tap_even4 tap_even5 tap_even6 tap_odd0 tap_odd1 tap_odd2 tap_odd3 tap_odd4
+ tap_odd5 tap_odd6 mon_th0 mon_th1 mon_th2 mon_th3 mon_th4 mon_th5 mon_th6 mon_th7 pi_sign0 pi_sign1
+ pi_weight0 pi_weight1 pi_weight2 pi_weight3 pi_weight4 pi_weight5 pi_weight6 pi_weight7 pi_weight8
+ pi_weight9 pi_weight10 pi_weight11 pi_weight12 pi_weight13 pi_weight14 pi_weight15 sel_force0
+ sel_force1 sel_value0 sel_value1 cal_short pd div_rst rate rx_data0 rx_data1 rx_data2 rx_data3
+ rx_data4 rx_data5 rx_data6 rx_data7 rx_data8 rx_data9 rx_data10 rx_data11 rx_data12 rx_data13
+ rx_data14 rx_data15 rx_data16 rx_data17 rx_data18 rx_data19 rx_data20 rx_data21 rx_data22 rx_data23
+ rx_data24 rx_data25 rx_data26 rx_data27 rx_data28 rx_data29 rx_data30 rx_data31 rx_data32 rx_data33
+ rx_data34 rx_data35 rx_data36 rx_data37 rx_data38 rx_data39 rx_data40 rx_data41 rx_data42 rx_data43
+ rx_data44 rx_data45 rx_data46 rx_data47 rx_data48 rx_data49 rx_data50 rx_data51 rx_data52 rx_data53
+ rx_data54 rx_data55 rx_data56 rx_data57 rx_data58 rx_data59 rx_data60 rx_data61 rx_data62 rx_data63
+ rx_mon0 rx_mon1 rx_mon2 rx_mon3 rx_mon4 rx_mon5 rx_mon6 rx_mon7 rx_clk

* terminate and bias
xterm PADP PADN vtt VCC VSS rx_term
xbias IREF pd vbn VCC VDD VSS bias

* equalise
xctle PADP PADN dp dn cal_short vbn VCC VDD VSS ctle

* interpolate and buffer the clock
xinterp CKIP CKIN CKQP CKQN pick pickb
+ pi_weight0 pi_weight1 pi_weight2 pi_weight3 pi_weight4 pi_weight5 pi_weight6 pi_weight7
+ pi_weight8 pi_weight9 pi_weight10 pi_weight11 pi_weight12 pi_weight13 pi_weight14 pi_weight15
+ pi_sign0 pi_sign1 rate vbn VCC VDD VSS interp
xclkbuf pick pickb cka ckab ckb ckbb ckc ckcb vbn VCC VSS clkbuf

* sample and unroll the even stream on the rising edge
xeven dp dn cka ckab yo yob ye yeb ep epb em emb sum_ep sum_epb sum_em sum_emb force_ea force_eb
+ vbn VCC VSS dfe_core
xdac_even_plus sum_ep sum_epb tap_even0 tap_even1 tap_even2 tap_even3 tap_even4 tap_even5 tap_even6
+ VSS ofs0_0 ofs0_1 ofs0_2 ofs0_3 ofs0_4 ofs0_5 vbn VDD VSS sampler_dac mon=0
xdac_even_minus sum_em sum_emb tap_even0 tap_even1 tap_even2 tap_even3 tap_even4 tap_even5 tap_even6
+ VDD ofs1_0 ofs1_1 ofs1_2 ofs1_3 ofs1_4 ofs1_5 vbn VDD VSS sampler_dac mon=0
xsel_even sel_force0 sel_value0 force_ea force_eb vbn VCC VDD VSS sel_force

* sample and unroll the odd stream on the falling edge
xodd dp dn ckbb ckb ye yeb yo yob op opb om omb sum_op sum_opb sum_om sum_omb force_oa force_ob
+ vbn VCC VSS dfe_core
xdac_odd_plus sum_op sum_opb tap_odd0 tap_odd1 tap_odd2 tap_odd3 tap_odd4 tap_odd5 tap_odd6
+ VSS ofs2_0 ofs2_1 ofs2_2 ofs2_3 ofs2_4 ofs2_5 vbn VDD VSS sampler_dac mon=0
xdac_odd_minus sum_om sum_omb tap_odd0 tap_odd1 tap_odd2 tap_odd3 tap_odd4 tap_odd5 tap_odd6
+ VDD ofs3_0 ofs3_1 ofs3_2 ofs3_3 ofs3_4 ofs3_5 vbn VDD VSS sampler_dac mon=0
xsel_odd sel_force1 sel_value1 force_oa force_ob vbn VCC VDD VSS sel_force

* monitor on the even clock
xmonitor dp dn cka ckab mon monb mon_th0 mon_th1 mon_th2 mon_th3 mon_th4 mon_th5 mon_th6
+ mon_th7 ofs4_0 ofs4_1 ofs4_2 ofs4_3 ofs4_4 ofs4_5 vbn VCC VDD VSS sampler mon=1

* divide to 4 and 2 GHz
xdiv4 ckc ckcb d4i d4ib d4q d4qb d4if d4ifb d4qf d4qfb div_rst vbn VCC VDD VSS div2
xdiv2 d4if d4ifb d2i d2ib d2q d2qb d2if d2ifb d2qf d2qfb div_rst vbn VCC VDD VSS div2

* demultiplex each stream
xdemux_even ye yeb d4qf d4qfb d2qf d2qfb e0 e0b e1 e1b e2 e2b e3 e3b vbn VCC VSS demux14
xdemux_odd yo yob d4if d4ifb d2qf d2qfb o0 o0b o1 o1b o2 o2b o3 o3b vbn VCC VSS demux14
xmon_retime mon monb d2if d2ifb mr mrb vbn VCC VSS mon_retime

* convert to CMOS
xc2c_e0 e0 e0b line0 vbn VCC VDD VSS cml2cmos
xc2c_e1 e1 e1b line1 vbn VCC VDD VSS cml2cmos
xc2c_e2 e2 e2b line2 vbn VCC VDD VSS cml2cmos
xc2c_e3 e3 e3b line3 vbn VCC VDD VSS cml2cmos
xc2c_o0 o0 o0b line4 vbn VCC VDD VSS cml2cmos
xc2c_o1 o1 o1b line5 vbn VCC VDD VSS cml2cmos
xc2c_o2 o2 o2b line6 vbn VCC VDD VSS cml2cmos
xc2c_o3 o3 o3b line7 vbn VCC VDD VSS cml2cmos
xc2c_mon mr mrb linem vbn VCC VDD VSS cml2cmos
xc2c_clk d2q d2qb ck2cmos vbn VCC VDD VSS cml2cmos

* deserialise
xdeser ck2cmos div_rst line0 line1 line2 line3 line4 line5 line6 line7 linem
+ rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7
+ rx_data8 rx_data9 rx_data10 rx_data11 rx_data12 rx_data13 rx_data14 rx_data15
+ rx_data16 rx_data17 rx_data18 rx_data19 rx_data20 rx_data21 rx_data22 rx_data23
+ rx_data24 rx_data25 rx_data26 rx_data27 rx_data28 rx_data29 rx_data30 rx_data31
+ rx_data32 rx_data33 rx_data34 rx_data35 rx_data36 rx_data37 rx_data38 rx_data39
+ rx_data40 rx_data41 rx_data42 rx_data43 rx_data44 rx_data45 rx_data46 rx_data47
+ rx_data48 rx_data49 rx_data50 rx_data51 rx_data52 rx_data53 rx_data54 rx_data55
+ rx_data56 rx_data57 rx_data58 rx_data59 rx_data60 rx_data61 rx_data62 rx_data63
+ rx_mon0 rx_mon1 rx_mon2 rx_mon3 rx_mon4 rx_mon5 rx_mon6 rx_mon7 rx_clk VDD VSS tspc_deser

* estimate top-level wires
cw_ye ye VSS 20f ; 200 um to the demux and the other stream's select
cw_yeb yeb VSS 20f
cw_yo yo VSS 20f
cw_yob yob VSS 20f
cw_line0 line0 VSS 8f
cw_line1 line1 VSS 8f
cw_line2 line2 VSS 8f
cw_line3 line3 VSS 8f
cw_line4 line4 VSS 8f
cw_line5 line5 VSS 8f
cw_line6 line6 VSS 8f
cw_line7 line7 VSS 8f
cw_linem linem VSS 8f
cw_ck2cmos ck2cmos VSS 10f
cw_vbn vbn VSS 200f
.ends lane
