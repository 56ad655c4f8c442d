* far-end driver

* Drive inp and inn with complementary sources of +-0.4 V about the receiver's vtt.
* The open-circuit swing is twice the pad swing, so 800 mVppd lands across a matched load.
* The driver is DC coupled with its common mode at vtt and idles at 0 V differential,
* so the lane starts from its own operating state and no coupler charge has to settle.
.subckt driver inp inn outp outn

* source terminations
rsrcp inp outp 50
rsrcn inn outn 50
.ends driver
