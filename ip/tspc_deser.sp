* tspc_deser
.subckt tspc_deser ck rst d0 d1 d2 d3 d4 d5 d6 d7 m q0 q1 q2 q3 q4 q5 q6 q7 q8
+ q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28
+ q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 mq0 mq1 mq2
+ mq3 mq4 mq5 mq6 mq7 wclk vdd vss

* positive-edge tspc flop, z is the inverted d
* z goes straight to the next flop. Its precharge dip only pulls that d low, which a
* flop in its hold phase ignores, so only real transitions race the next flop.
.subckt flop d ck z vdd vss
xm1 n1 d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; series pair, twice the nmos
xm2 x ck n1 vdd sg13_lv_pmos w=0.3u l=0.13u ; series pair, twice the nmos
xm3 x d vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum
xm4 y ck vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; precharge only
xm5 y x n2 vss sg13_lv_nmos w=0.3u l=0.13u ; fast evaluate, beats the hold race
xm6 n2 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ; fast evaluate, beats the hold race
xm7 z y vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; drives the next flop and a load register
xm8 z ck n3 vss sg13_lv_nmos w=0.2u l=0.13u ; drives the next flop and a load register
xm9 n3 y vss vss sg13_lv_nmos w=0.2u l=0.13u ; drives the next flop and a load register
.ends flop

* counter flop held at z high by rst
.subckt flop_set d ck z rst_n vdd vss
xm1 n1 d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; series pair, twice the nmos
xm2 x ck n1 vdd sg13_lv_pmos w=0.3u l=0.13u ; series pair, twice the nmos
xm3 x d n4 vss sg13_lv_nmos w=0.3u l=0.13u ; series pair with the reset cut
xm10 n4 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; series pair with the reset cut
xm11 x rst_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; holds x high under rst
xm4 y ck vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; precharge only
xm5 y x n2 vss sg13_lv_nmos w=0.3u l=0.13u ; fast evaluate
xm6 n2 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ; fast evaluate
xm7 z y vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; drives the next counter flop
xm8 z ck n3 vss sg13_lv_nmos w=0.3u l=0.13u ; three in series
xm9 n3 y n5 vss sg13_lv_nmos w=0.3u l=0.13u ; three in series
xm12 n5 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; three in series
xm13 z rst_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; holds z high under rst
.ends flop_set

* counter flop held at z low by rst
.subckt flop_clr d ck z rst vdd vss
xm1 n1 d n4 vdd sg13_lv_pmos w=0.45u l=0.13u ; three in series
xm10 n4 rst vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; three in series
xm2 x ck n1 vdd sg13_lv_pmos w=0.45u l=0.13u ; three in series
xm3 x d vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum
xm11 x rst vss vss sg13_lv_nmos w=0.15u l=0.13u ; holds x low under rst
xm4 y ck vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; precharge only
xm5 y x n2 vss sg13_lv_nmos w=0.3u l=0.13u ; fast evaluate
xm6 n2 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ; fast evaluate
xm7 z y n5 vdd sg13_lv_pmos w=0.45u l=0.13u ; series pair with the reset cut
xm12 n5 rst vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; series pair with the reset cut
xm8 z ck n3 vss sg13_lv_nmos w=0.2u l=0.13u ; drives the next counter flop
xm9 n3 y vss vss sg13_lv_nmos w=0.2u l=0.13u ; drives the next counter flop
xm13 z rst vss vss sg13_lv_nmos w=0.15u l=0.13u ; holds z low under rst
.ends flop_clr

* inverter
.subckt inv a y vdd vss wn=0.15u wp=0.3u
xm1 y a vss vss sg13_lv_nmos w={wn} l=0.13u
xm2 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends inv

* buffer the bit clock
* The 150 fF tree delays ck_shift by 150 to 270 ps, so a line sampled on it would be
* caught on top of the next bit at the slow corner. Each line is therefore sampled first
* by a retime flop on the lightly loaded ck_retime, right after the falling ck edge, and
* the shift flops take it from there on the next rising edge.
xck1 ck ck_retime vdd vss inv wn=1.5u wp=3u ; about 7 fF on the cml2cmos output
* 100 um along the nine line inputs
cw_ck_retime ck_retime vss 10f
xck2 ck_retime ck_a vdd vss inv wn=1.5u wp=3u ; fanout 3
xck3 ck_a ck_b vdd vss inv wn=5u wp=10u ; fanout 3.3
xck4 ck_b ck_shift vdd vss inv wn=16u wp=32u ; fanout 3.3 into 76 flops and the spine
* 600 um clock spine over the shift flops and the counter
cw_ck_shift ck_shift vss 60f

* count eight bit periods
* The flops alternate polarity because each passes z straight on, so rst holds z at 1, 0, 1, 0.
* xfeedback adds the one extra inversion of the twisted ring.
xrst rst rst_n vdd vss inv wn=0.3u wp=0.6u ; four reset gates
xcount1 feedback ck_shift count1 rst_n vdd vss flop_set
xcount2 count1 ck_shift count2 rst vdd vss flop_clr
xcount3 count2 ck_shift count3 rst_n vdd vss flop_set
xcount4 count3 ck_shift count4 rst vdd vss flop_clr
xfeedback count4 feedback vdd vss inv wn=0.3u wp=0.15u ; low trip, so a shallow dip on count4 never passes

* buffer the word clock from the first counter flop
* wclk rises about 200 ps after the shift flops settle and about 300 ps before the next
* shift, so the load registers take all eight bits without racing the shift lines.
xwclk1 count1 wclk_a vdd vss inv wn=0.3u wp=0.6u ; light load on the dynamic count1
xwclk2 wclk_a wclk_b vdd vss inv wn=1.5u wp=3u ; fanout 5
xwclk3 wclk_b wclk vdd vss inv wn=7.5u wp=15u ; fanout 5 into 72 load flops, the spine and the port
* 600 um clock spine over the load registers
cw_wclk wclk vss 60f

* retime and shift line d0
xshift_d0_0 d0 ck_retime d0_shift0 vdd vss flop
xshift_d0_1 d0_shift0 ck_shift d0_shift1 vdd vss flop
xshift_d0_2 d0_shift1 ck_shift d0_shift2 vdd vss flop
xshift_d0_3 d0_shift2 ck_shift d0_shift3 vdd vss flop
xshift_d0_4 d0_shift3 ck_shift d0_shift4 vdd vss flop
xshift_d0_5 d0_shift4 ck_shift d0_shift5 vdd vss flop
xshift_d0_6 d0_shift5 ck_shift d0_shift6 vdd vss flop
xshift_d0_7 d0_shift6 ck_shift d0_shift7 vdd vss flop
xshift_d0_8 d0_shift7 ck_shift d0_shift8 vdd vss flop
* load line d0 on the word clock
* Every other shift flop holds its bit inverted, so those taps get one more inverter.
xload_d0_0 d0_shift8 wclk d0_load0 vdd vss flop
xinvert_d0_0 d0_load0 d0_true0 vdd vss inv ; restores polarity
xdrive_d0_0 d0_true0 q0 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d0_1 d0_shift7 wclk d0_load1 vdd vss flop
xdrive_d0_1 d0_load1 q1 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d0_2 d0_shift6 wclk d0_load2 vdd vss flop
xinvert_d0_2 d0_load2 d0_true2 vdd vss inv ; restores polarity
xdrive_d0_2 d0_true2 q2 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d0_3 d0_shift5 wclk d0_load3 vdd vss flop
xdrive_d0_3 d0_load3 q3 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d0_4 d0_shift4 wclk d0_load4 vdd vss flop
xinvert_d0_4 d0_load4 d0_true4 vdd vss inv ; restores polarity
xdrive_d0_4 d0_true4 q4 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d0_5 d0_shift3 wclk d0_load5 vdd vss flop
xdrive_d0_5 d0_load5 q5 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d0_6 d0_shift2 wclk d0_load6 vdd vss flop
xinvert_d0_6 d0_load6 d0_true6 vdd vss inv ; restores polarity
xdrive_d0_6 d0_true6 q6 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d0_7 d0_shift1 wclk d0_load7 vdd vss flop
xdrive_d0_7 d0_load7 q7 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output

* retime and shift line d1
xshift_d1_0 d1 ck_retime d1_shift0 vdd vss flop
xshift_d1_1 d1_shift0 ck_shift d1_shift1 vdd vss flop
xshift_d1_2 d1_shift1 ck_shift d1_shift2 vdd vss flop
xshift_d1_3 d1_shift2 ck_shift d1_shift3 vdd vss flop
xshift_d1_4 d1_shift3 ck_shift d1_shift4 vdd vss flop
xshift_d1_5 d1_shift4 ck_shift d1_shift5 vdd vss flop
xshift_d1_6 d1_shift5 ck_shift d1_shift6 vdd vss flop
xshift_d1_7 d1_shift6 ck_shift d1_shift7 vdd vss flop
xshift_d1_8 d1_shift7 ck_shift d1_shift8 vdd vss flop
* load line d1 on the word clock
xload_d1_0 d1_shift8 wclk d1_load0 vdd vss flop
xinvert_d1_0 d1_load0 d1_true0 vdd vss inv ; restores polarity
xdrive_d1_0 d1_true0 q8 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d1_1 d1_shift7 wclk d1_load1 vdd vss flop
xdrive_d1_1 d1_load1 q9 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d1_2 d1_shift6 wclk d1_load2 vdd vss flop
xinvert_d1_2 d1_load2 d1_true2 vdd vss inv ; restores polarity
xdrive_d1_2 d1_true2 q10 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d1_3 d1_shift5 wclk d1_load3 vdd vss flop
xdrive_d1_3 d1_load3 q11 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d1_4 d1_shift4 wclk d1_load4 vdd vss flop
xinvert_d1_4 d1_load4 d1_true4 vdd vss inv ; restores polarity
xdrive_d1_4 d1_true4 q12 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d1_5 d1_shift3 wclk d1_load5 vdd vss flop
xdrive_d1_5 d1_load5 q13 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d1_6 d1_shift2 wclk d1_load6 vdd vss flop
xinvert_d1_6 d1_load6 d1_true6 vdd vss inv ; restores polarity
xdrive_d1_6 d1_true6 q14 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d1_7 d1_shift1 wclk d1_load7 vdd vss flop
xdrive_d1_7 d1_load7 q15 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output

* retime and shift line d2
xshift_d2_0 d2 ck_retime d2_shift0 vdd vss flop
xshift_d2_1 d2_shift0 ck_shift d2_shift1 vdd vss flop
xshift_d2_2 d2_shift1 ck_shift d2_shift2 vdd vss flop
xshift_d2_3 d2_shift2 ck_shift d2_shift3 vdd vss flop
xshift_d2_4 d2_shift3 ck_shift d2_shift4 vdd vss flop
xshift_d2_5 d2_shift4 ck_shift d2_shift5 vdd vss flop
xshift_d2_6 d2_shift5 ck_shift d2_shift6 vdd vss flop
xshift_d2_7 d2_shift6 ck_shift d2_shift7 vdd vss flop
xshift_d2_8 d2_shift7 ck_shift d2_shift8 vdd vss flop
* load line d2 on the word clock
xload_d2_0 d2_shift8 wclk d2_load0 vdd vss flop
xinvert_d2_0 d2_load0 d2_true0 vdd vss inv ; restores polarity
xdrive_d2_0 d2_true0 q16 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d2_1 d2_shift7 wclk d2_load1 vdd vss flop
xdrive_d2_1 d2_load1 q17 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d2_2 d2_shift6 wclk d2_load2 vdd vss flop
xinvert_d2_2 d2_load2 d2_true2 vdd vss inv ; restores polarity
xdrive_d2_2 d2_true2 q18 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d2_3 d2_shift5 wclk d2_load3 vdd vss flop
xdrive_d2_3 d2_load3 q19 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d2_4 d2_shift4 wclk d2_load4 vdd vss flop
xinvert_d2_4 d2_load4 d2_true4 vdd vss inv ; restores polarity
xdrive_d2_4 d2_true4 q20 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d2_5 d2_shift3 wclk d2_load5 vdd vss flop
xdrive_d2_5 d2_load5 q21 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d2_6 d2_shift2 wclk d2_load6 vdd vss flop
xinvert_d2_6 d2_load6 d2_true6 vdd vss inv ; restores polarity
xdrive_d2_6 d2_true6 q22 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d2_7 d2_shift1 wclk d2_load7 vdd vss flop
xdrive_d2_7 d2_load7 q23 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output

* retime and shift line d3
xshift_d3_0 d3 ck_retime d3_shift0 vdd vss flop
xshift_d3_1 d3_shift0 ck_shift d3_shift1 vdd vss flop
xshift_d3_2 d3_shift1 ck_shift d3_shift2 vdd vss flop
xshift_d3_3 d3_shift2 ck_shift d3_shift3 vdd vss flop
xshift_d3_4 d3_shift3 ck_shift d3_shift4 vdd vss flop
xshift_d3_5 d3_shift4 ck_shift d3_shift5 vdd vss flop
xshift_d3_6 d3_shift5 ck_shift d3_shift6 vdd vss flop
xshift_d3_7 d3_shift6 ck_shift d3_shift7 vdd vss flop
xshift_d3_8 d3_shift7 ck_shift d3_shift8 vdd vss flop
* load line d3 on the word clock
xload_d3_0 d3_shift8 wclk d3_load0 vdd vss flop
xinvert_d3_0 d3_load0 d3_true0 vdd vss inv ; restores polarity
xdrive_d3_0 d3_true0 q24 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d3_1 d3_shift7 wclk d3_load1 vdd vss flop
xdrive_d3_1 d3_load1 q25 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d3_2 d3_shift6 wclk d3_load2 vdd vss flop
xinvert_d3_2 d3_load2 d3_true2 vdd vss inv ; restores polarity
xdrive_d3_2 d3_true2 q26 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d3_3 d3_shift5 wclk d3_load3 vdd vss flop
xdrive_d3_3 d3_load3 q27 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d3_4 d3_shift4 wclk d3_load4 vdd vss flop
xinvert_d3_4 d3_load4 d3_true4 vdd vss inv ; restores polarity
xdrive_d3_4 d3_true4 q28 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d3_5 d3_shift3 wclk d3_load5 vdd vss flop
xdrive_d3_5 d3_load5 q29 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d3_6 d3_shift2 wclk d3_load6 vdd vss flop
xinvert_d3_6 d3_load6 d3_true6 vdd vss inv ; restores polarity
xdrive_d3_6 d3_true6 q30 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d3_7 d3_shift1 wclk d3_load7 vdd vss flop
xdrive_d3_7 d3_load7 q31 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output

* retime and shift line d4
xshift_d4_0 d4 ck_retime d4_shift0 vdd vss flop
xshift_d4_1 d4_shift0 ck_shift d4_shift1 vdd vss flop
xshift_d4_2 d4_shift1 ck_shift d4_shift2 vdd vss flop
xshift_d4_3 d4_shift2 ck_shift d4_shift3 vdd vss flop
xshift_d4_4 d4_shift3 ck_shift d4_shift4 vdd vss flop
xshift_d4_5 d4_shift4 ck_shift d4_shift5 vdd vss flop
xshift_d4_6 d4_shift5 ck_shift d4_shift6 vdd vss flop
xshift_d4_7 d4_shift6 ck_shift d4_shift7 vdd vss flop
xshift_d4_8 d4_shift7 ck_shift d4_shift8 vdd vss flop
* load line d4 on the word clock
xload_d4_0 d4_shift8 wclk d4_load0 vdd vss flop
xinvert_d4_0 d4_load0 d4_true0 vdd vss inv ; restores polarity
xdrive_d4_0 d4_true0 q32 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d4_1 d4_shift7 wclk d4_load1 vdd vss flop
xdrive_d4_1 d4_load1 q33 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d4_2 d4_shift6 wclk d4_load2 vdd vss flop
xinvert_d4_2 d4_load2 d4_true2 vdd vss inv ; restores polarity
xdrive_d4_2 d4_true2 q34 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d4_3 d4_shift5 wclk d4_load3 vdd vss flop
xdrive_d4_3 d4_load3 q35 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d4_4 d4_shift4 wclk d4_load4 vdd vss flop
xinvert_d4_4 d4_load4 d4_true4 vdd vss inv ; restores polarity
xdrive_d4_4 d4_true4 q36 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d4_5 d4_shift3 wclk d4_load5 vdd vss flop
xdrive_d4_5 d4_load5 q37 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d4_6 d4_shift2 wclk d4_load6 vdd vss flop
xinvert_d4_6 d4_load6 d4_true6 vdd vss inv ; restores polarity
xdrive_d4_6 d4_true6 q38 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d4_7 d4_shift1 wclk d4_load7 vdd vss flop
xdrive_d4_7 d4_load7 q39 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output

* retime and shift line d5
xshift_d5_0 d5 ck_retime d5_shift0 vdd vss flop
xshift_d5_1 d5_shift0 ck_shift d5_shift1 vdd vss flop
xshift_d5_2 d5_shift1 ck_shift d5_shift2 vdd vss flop
xshift_d5_3 d5_shift2 ck_shift d5_shift3 vdd vss flop
xshift_d5_4 d5_shift3 ck_shift d5_shift4 vdd vss flop
xshift_d5_5 d5_shift4 ck_shift d5_shift5 vdd vss flop
xshift_d5_6 d5_shift5 ck_shift d5_shift6 vdd vss flop
xshift_d5_7 d5_shift6 ck_shift d5_shift7 vdd vss flop
xshift_d5_8 d5_shift7 ck_shift d5_shift8 vdd vss flop
* load line d5 on the word clock
xload_d5_0 d5_shift8 wclk d5_load0 vdd vss flop
xinvert_d5_0 d5_load0 d5_true0 vdd vss inv ; restores polarity
xdrive_d5_0 d5_true0 q40 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d5_1 d5_shift7 wclk d5_load1 vdd vss flop
xdrive_d5_1 d5_load1 q41 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d5_2 d5_shift6 wclk d5_load2 vdd vss flop
xinvert_d5_2 d5_load2 d5_true2 vdd vss inv ; restores polarity
xdrive_d5_2 d5_true2 q42 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d5_3 d5_shift5 wclk d5_load3 vdd vss flop
xdrive_d5_3 d5_load3 q43 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d5_4 d5_shift4 wclk d5_load4 vdd vss flop
xinvert_d5_4 d5_load4 d5_true4 vdd vss inv ; restores polarity
xdrive_d5_4 d5_true4 q44 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d5_5 d5_shift3 wclk d5_load5 vdd vss flop
xdrive_d5_5 d5_load5 q45 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d5_6 d5_shift2 wclk d5_load6 vdd vss flop
xinvert_d5_6 d5_load6 d5_true6 vdd vss inv ; restores polarity
xdrive_d5_6 d5_true6 q46 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d5_7 d5_shift1 wclk d5_load7 vdd vss flop
xdrive_d5_7 d5_load7 q47 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output

* retime and shift line d6
xshift_d6_0 d6 ck_retime d6_shift0 vdd vss flop
xshift_d6_1 d6_shift0 ck_shift d6_shift1 vdd vss flop
xshift_d6_2 d6_shift1 ck_shift d6_shift2 vdd vss flop
xshift_d6_3 d6_shift2 ck_shift d6_shift3 vdd vss flop
xshift_d6_4 d6_shift3 ck_shift d6_shift4 vdd vss flop
xshift_d6_5 d6_shift4 ck_shift d6_shift5 vdd vss flop
xshift_d6_6 d6_shift5 ck_shift d6_shift6 vdd vss flop
xshift_d6_7 d6_shift6 ck_shift d6_shift7 vdd vss flop
xshift_d6_8 d6_shift7 ck_shift d6_shift8 vdd vss flop
* load line d6 on the word clock
xload_d6_0 d6_shift8 wclk d6_load0 vdd vss flop
xinvert_d6_0 d6_load0 d6_true0 vdd vss inv ; restores polarity
xdrive_d6_0 d6_true0 q48 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d6_1 d6_shift7 wclk d6_load1 vdd vss flop
xdrive_d6_1 d6_load1 q49 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d6_2 d6_shift6 wclk d6_load2 vdd vss flop
xinvert_d6_2 d6_load2 d6_true2 vdd vss inv ; restores polarity
xdrive_d6_2 d6_true2 q50 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d6_3 d6_shift5 wclk d6_load3 vdd vss flop
xdrive_d6_3 d6_load3 q51 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d6_4 d6_shift4 wclk d6_load4 vdd vss flop
xinvert_d6_4 d6_load4 d6_true4 vdd vss inv ; restores polarity
xdrive_d6_4 d6_true4 q52 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d6_5 d6_shift3 wclk d6_load5 vdd vss flop
xdrive_d6_5 d6_load5 q53 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d6_6 d6_shift2 wclk d6_load6 vdd vss flop
xinvert_d6_6 d6_load6 d6_true6 vdd vss inv ; restores polarity
xdrive_d6_6 d6_true6 q54 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d6_7 d6_shift1 wclk d6_load7 vdd vss flop
xdrive_d6_7 d6_load7 q55 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output

* retime and shift line d7
xshift_d7_0 d7 ck_retime d7_shift0 vdd vss flop
xshift_d7_1 d7_shift0 ck_shift d7_shift1 vdd vss flop
xshift_d7_2 d7_shift1 ck_shift d7_shift2 vdd vss flop
xshift_d7_3 d7_shift2 ck_shift d7_shift3 vdd vss flop
xshift_d7_4 d7_shift3 ck_shift d7_shift4 vdd vss flop
xshift_d7_5 d7_shift4 ck_shift d7_shift5 vdd vss flop
xshift_d7_6 d7_shift5 ck_shift d7_shift6 vdd vss flop
xshift_d7_7 d7_shift6 ck_shift d7_shift7 vdd vss flop
xshift_d7_8 d7_shift7 ck_shift d7_shift8 vdd vss flop
* load line d7 on the word clock
xload_d7_0 d7_shift8 wclk d7_load0 vdd vss flop
xinvert_d7_0 d7_load0 d7_true0 vdd vss inv ; restores polarity
xdrive_d7_0 d7_true0 q56 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d7_1 d7_shift7 wclk d7_load1 vdd vss flop
xdrive_d7_1 d7_load1 q57 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d7_2 d7_shift6 wclk d7_load2 vdd vss flop
xinvert_d7_2 d7_load2 d7_true2 vdd vss inv ; restores polarity
xdrive_d7_2 d7_true2 q58 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d7_3 d7_shift5 wclk d7_load3 vdd vss flop
xdrive_d7_3 d7_load3 q59 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d7_4 d7_shift4 wclk d7_load4 vdd vss flop
xinvert_d7_4 d7_load4 d7_true4 vdd vss inv ; restores polarity
xdrive_d7_4 d7_true4 q60 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d7_5 d7_shift3 wclk d7_load5 vdd vss flop
xdrive_d7_5 d7_load5 q61 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d7_6 d7_shift2 wclk d7_load6 vdd vss flop
xinvert_d7_6 d7_load6 d7_true6 vdd vss inv ; restores polarity
xdrive_d7_6 d7_true6 q62 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_d7_7 d7_shift1 wclk d7_load7 vdd vss flop
xdrive_d7_7 d7_load7 q63 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output

* retime and shift line m
xshift_m_0 m ck_retime m_shift0 vdd vss flop
xshift_m_1 m_shift0 ck_shift m_shift1 vdd vss flop
xshift_m_2 m_shift1 ck_shift m_shift2 vdd vss flop
xshift_m_3 m_shift2 ck_shift m_shift3 vdd vss flop
xshift_m_4 m_shift3 ck_shift m_shift4 vdd vss flop
xshift_m_5 m_shift4 ck_shift m_shift5 vdd vss flop
xshift_m_6 m_shift5 ck_shift m_shift6 vdd vss flop
xshift_m_7 m_shift6 ck_shift m_shift7 vdd vss flop
xshift_m_8 m_shift7 ck_shift m_shift8 vdd vss flop
* load line m on the word clock
xload_m_0 m_shift8 wclk m_load0 vdd vss flop
xinvert_m_0 m_load0 m_true0 vdd vss inv ; restores polarity
xdrive_m_0 m_true0 mq0 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_m_1 m_shift7 wclk m_load1 vdd vss flop
xdrive_m_1 m_load1 mq1 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_m_2 m_shift6 wclk m_load2 vdd vss flop
xinvert_m_2 m_load2 m_true2 vdd vss inv ; restores polarity
xdrive_m_2 m_true2 mq2 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_m_3 m_shift5 wclk m_load3 vdd vss flop
xdrive_m_3 m_load3 mq3 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_m_4 m_shift4 wclk m_load4 vdd vss flop
xinvert_m_4 m_load4 m_true4 vdd vss inv ; restores polarity
xdrive_m_4 m_true4 mq4 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_m_5 m_shift3 wclk m_load5 vdd vss flop
xdrive_m_5 m_load5 mq5 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_m_6 m_shift2 wclk m_load6 vdd vss flop
xinvert_m_6 m_load6 m_true6 vdd vss inv ; restores polarity
xdrive_m_6 m_true6 mq6 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output
xload_m_7 m_shift1 wclk m_load7 vdd vss flop
xdrive_m_7 m_load7 mq7 vdd vss inv wn=0.3u wp=0.6u ; 5 fF output

.ends tspc_deser
