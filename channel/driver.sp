* far-end driver

* Drive inp and inn with complementary sources of +-0.4 V about any common mode.
* The open-circuit swing is twice the pad swing, so 800 mVppd lands across a matched load.
.subckt driver inp inn outp outn

* source terminations
rsrcp inp ap 50
rsrcn inn an 50

* AC coupling, pad common mode comes from the receiver
ccoup ap outp 100n
ccoun an outn 100n
.ends driver
