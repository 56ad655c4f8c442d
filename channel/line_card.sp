* line card channel

* one cell of the trace, 1/20 of its length
.subckt line_card_series a b
.param rskin=1.5912 rdc=0.1 lext=300.5p twopi=6.283185

* skin effect, one R-L pair per corner 0.1 to 62.5 GHz
* The pairs bring internal inductance of their own, so lext is trimmed to give 50 ohm at 8 GHz.
r0 a s0 {rdc}
l0 s0 s1 {lext}
rskin1 s1 s2 {rskin*0.4598}
lskin1 s1 s2 {rskin*0.4598/(twopi*0.1g)}
rskin2 s2 s3 {rskin*0.4428}
lskin2 s2 s3 {rskin*0.4428/(twopi*0.5g)}
rskin3 s3 s4 {rskin*1.1994}
lskin3 s3 s4 {rskin*1.1994/(twopi*2.5g)}
rskin4 s4 s5 {rskin*2.4386}
lskin4 s4 s5 {rskin*2.4386/(twopi*12.5g)}
rskin5 s5 b {rskin*6.9145}
lskin5 s5 b {rskin*6.9145/(twopi*62.5g)}
.ends line_card_series

.subckt line_card_shunt a vss share=1
.param gdiel=1.5002e-4 cext=98.65f twopi=6.283185

* dielectric loss, one R-C branch per corner 0.1 to 62.5 GHz
* cext is trimmed against the branch capacitance to give 50 ohm at 8 GHz.
c0 a vss {share*cext}
rdiel1 a d1 {1/(share*gdiel*0.1384)}
cdiel1 d1 vss {share*gdiel*0.1384/(twopi*0.1g)}
rdiel2 a d2 {1/(share*gdiel*0.4888)}
cdiel2 d2 vss {share*gdiel*0.4888/(twopi*0.5g)}
rdiel3 a d3 {1/(share*gdiel*2.6225)}
cdiel3 d3 vss {share*gdiel*2.6225/(twopi*2.5g)}
rdiel4 a d4 {1/(share*gdiel*12.2375)}
cdiel4 d4 vss {share*gdiel*12.2375/(twopi*12.5g)}
rdiel5 a d5 {1/(share*gdiel*86.3018)}
cdiel5 d5 vss {share*gdiel*86.3018/(twopi*62.5g)}
.ends line_card_shunt

* one side: pad, connector, 20 cells, pad
.subckt line_card_side tx rx vss

* transmitter pad
ctxpad tx vss 200f

* connector, 47 ohm and 10 ps
ccon1 tx vss 100f
lcon tx n0 0.45n
ccon2 n0 vss 100f

* trace, 150 ps compressed
* The delay is compressed about tenfold to keep the ladder short, and the loss per cell is raised to match.
xshunt0 n0 vss line_card_shunt share=0.5
xseries1 n0 n1 line_card_series
xshunt1 n1 vss line_card_shunt
xseries2 n1 n2 line_card_series
xshunt2 n2 vss line_card_shunt
xseries3 n2 n3 line_card_series
xshunt3 n3 vss line_card_shunt
xseries4 n3 n4 line_card_series
xshunt4 n4 vss line_card_shunt
xseries5 n4 n5 line_card_series
xshunt5 n5 vss line_card_shunt
xseries6 n5 n6 line_card_series
xshunt6 n6 vss line_card_shunt
xseries7 n6 n7 line_card_series
xshunt7 n7 vss line_card_shunt
xseries8 n7 n8 line_card_series
xshunt8 n8 vss line_card_shunt
xseries9 n8 n9 line_card_series
xshunt9 n9 vss line_card_shunt
xseries10 n9 n10 line_card_series
xshunt10 n10 vss line_card_shunt
xseries11 n10 n11 line_card_series
xshunt11 n11 vss line_card_shunt
xseries12 n11 n12 line_card_series
xshunt12 n12 vss line_card_shunt
xseries13 n12 n13 line_card_series
xshunt13 n13 vss line_card_shunt
xseries14 n13 n14 line_card_series
xshunt14 n14 vss line_card_shunt
xseries15 n14 n15 line_card_series
xshunt15 n15 vss line_card_shunt
xseries16 n15 n16 line_card_series
xshunt16 n16 vss line_card_shunt
xseries17 n16 n17 line_card_series
xshunt17 n17 vss line_card_shunt
xseries18 n17 n18 line_card_series
xshunt18 n18 vss line_card_shunt
xseries19 n18 n19 line_card_series
xshunt19 n19 vss line_card_shunt
xseries20 n19 rx line_card_series
xshunt20 rx vss line_card_shunt share=0.5

* receiver pad, ESD excluded
crxpad rx vss 150f
.ends line_card_side

* two uncoupled sides
.subckt line_card txp txn rxp rxn vss
xsidep txp rxp vss line_card_side
xsiden txn rxn vss line_card_side
.ends line_card
