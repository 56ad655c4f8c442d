* channel testbench

.include ../channel/line_card.sp
.include ../channel/driver.sp

* single-bit pulse, 62.5 ps wide at half height, 20 ps edges
.param start=100p ui=62.5p edge=20p swing=0.4
vdatap inp 0 dc 0 ac 0.5
+ pwl(0 0 {start} 0 {start+edge} {swing} {start+ui} {swing} {start+ui+edge} 0)
vdatan inn 0 dc 0 ac -0.5
+ pwl(0 0 {start} 0 {start+edge} {-swing} {start+ui} {-swing} {start+ui+edge} 0)

* driver and channel
xdriver inp inn txp txn driver
xchannel txp txn rxp rxn 0 line_card

* receiver: 50 ohm per side and 50 fF standing in for the ESD diodes
cesdp rxp 0 50f
cesdn rxn 0 50f
rtermp rxp vtt 50
rtermn rxn vtt 50
vtt vtt 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* sweep S21 on a 10 MHz grid for the FFT
ac lin 4000 10meg 40g
let sdd21 = 2*(v(rxp)-v(rxn))
let sdd21_re = real(sdd21)
let sdd21_im = imag(sdd21)
wrdata channel_ac.txt sdd21_re sdd21_im

* run the pulse through the same channel
tran 0.25p 4n 0 0.25p
let vrx = v(rxp)-v(rxn)
let vsrc = v(inp)-v(inn)
wrdata channel_tran.txt vrx vsrc
.endc
.end
