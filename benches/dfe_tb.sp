dfe testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
* The corner sets .temp, vdd and vcc, so the deck runs under signoff sim or signoff run.
.include ../ip/sampler.sp
.include ../ip/sel_mux.sp

.param tper=125p tedge=20p

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vicc vcc vcc_core 0
ibias vcc vbn 100u
xmbias vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2

* clock source at collector level
vckp cksp 0 pulse({vcc-0.3} {vcc} {tper/2-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
vckn cksn 0 pulse({vcc} {vcc-0.3} {tper/2-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
rckp cksp ckbp 50
rckn cksn ckbn 50

* buffer the clock to follower level, output a for the even samplers and the monitor, b for the odd samplers
xqbp bufn ckbp buftail 0 npn13G2 Nx=1
xqbn bufp ckbn buftail 0 npn13G2 Nx=1
xmbt buftail vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10
xrbp vcc bufp 0 rppd w=2u l=2.045u
xrbn vcc bufn 0 rppd w=2u l=2.045u
xqfap vcc bufp ckap 0 npn13G2 Nx=1
xqfan vcc bufn ckan 0 npn13G2 Nx=1
xmfap ckap vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10
xmfan ckan vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10
xqfbp vcc bufp ckbp2 0 npn13G2 Nx=1
xqfbn vcc bufn ckbn2 0 npn13G2 Nx=1
xmfbp ckbp2 vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=7
xmfbn ckbn2 vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=7
cw_ckap ckap 0 20f
cw_ckan ckan 0 20f
cw_ckbp2 ckbp2 0 20f
cw_ckbn2 ckbn2 0 20f

* 96 bits of PRBS7 at 16 Gb/s, collector level, main cursor +-200 mV differential
* The waveform is the main cursor plus a copy delayed by one UI at 40%, both with 20 ps edges.
* Bits 12, 19, 24, 31, 36, 43, 54, 55 carry a 30% main cursor after a transition, so a fixed threshold would
* decide them wrongly and only the unrolled tap selected by the previous bit decides them correctly.
vdp dsp 0 pwl(
+ 0 {vcc-0.2-0.1400} 265.00p {vcc-0.2-0.14000} 285.00p {vcc-0.2-0.14000} 327.50p {vcc-0.2-0.14000}
+ 347.50p {vcc-0.2-0.14000} 390.00p {vcc-0.2-0.14000} 410.00p {vcc-0.2-0.14000} 452.50p {vcc-0.2-0.14000}
+ 472.50p {vcc-0.2-0.14000} 515.00p {vcc-0.2-0.14000} 535.00p {vcc-0.2-0.14000} 577.50p {vcc-0.2-0.14000}
+ 597.50p {vcc-0.2-0.14000} 640.00p {vcc-0.2-0.14000} 660.00p {vcc-0.2+0.06000} 702.50p {vcc-0.2+0.06000}
+ 722.50p {vcc-0.2-0.06000} 765.00p {vcc-0.2-0.06000} 785.00p {vcc-0.2-0.14000} 827.50p {vcc-0.2-0.14000}
+ 847.50p {vcc-0.2-0.14000} 890.00p {vcc-0.2-0.14000} 910.00p {vcc-0.2-0.14000} 952.50p {vcc-0.2-0.14000}
+ 972.50p {vcc-0.2-0.14000} 1015.00p {vcc-0.2-0.14000} 1035.00p {vcc-0.2-0.01000} 1077.50p {vcc-0.2-0.01000}
+ 1097.50p {vcc-0.2+0.11200} 1140.00p {vcc-0.2+0.11200} 1160.00p {vcc-0.2-0.06000} 1202.50p {vcc-0.2-0.06000}
+ 1222.50p {vcc-0.2-0.14000} 1265.00p {vcc-0.2-0.14000} 1285.00p {vcc-0.2-0.14000} 1327.50p {vcc-0.2-0.14000}
+ 1347.50p {vcc-0.2-0.14000} 1390.00p {vcc-0.2-0.14000} 1410.00p {vcc-0.2+0.06000} 1452.50p {vcc-0.2+0.06000}
+ 1472.50p {vcc-0.2+0.01000} 1515.00p {vcc-0.2+0.01000} 1535.00p {vcc-0.2+0.08800} 1577.50p {vcc-0.2+0.08800}
+ 1597.50p {vcc-0.2-0.06000} 1640.00p {vcc-0.2-0.06000} 1660.00p {vcc-0.2-0.14000} 1702.50p {vcc-0.2-0.14000}
+ 1722.50p {vcc-0.2-0.14000} 1765.00p {vcc-0.2-0.14000} 1785.00p {vcc-0.2-0.01000} 1827.50p {vcc-0.2-0.01000}
+ 1847.50p {vcc-0.2+0.11200} 1890.00p {vcc-0.2+0.11200} 1910.00p {vcc-0.2+0.14000} 1952.50p {vcc-0.2+0.14000}
+ 1972.50p {vcc-0.2+0.14000} 2015.00p {vcc-0.2+0.14000} 2035.00p {vcc-0.2-0.06000} 2077.50p {vcc-0.2-0.06000}
+ 2097.50p {vcc-0.2-0.14000} 2140.00p {vcc-0.2-0.14000} 2160.00p {vcc-0.2+0.06000} 2202.50p {vcc-0.2+0.06000}
+ 2222.50p {vcc-0.2+0.01000} 2265.00p {vcc-0.2+0.01000} 2285.00p {vcc-0.2-0.11200} 2327.50p {vcc-0.2-0.11200}
+ 2347.50p {vcc-0.2-0.14000} 2390.00p {vcc-0.2-0.14000} 2410.00p {vcc-0.2+0.06000} 2452.50p {vcc-0.2+0.06000}
+ 2472.50p {vcc-0.2-0.06000} 2515.00p {vcc-0.2-0.06000} 2535.00p {vcc-0.2-0.01000} 2577.50p {vcc-0.2-0.01000}
+ 2597.50p {vcc-0.2+0.11200} 2640.00p {vcc-0.2+0.11200} 2660.00p {vcc-0.2-0.06000} 2702.50p {vcc-0.2-0.06000}
+ 2722.50p {vcc-0.2-0.14000} 2765.00p {vcc-0.2-0.14000} 2785.00p {vcc-0.2+0.06000} 2827.50p {vcc-0.2+0.06000}
+ 2847.50p {vcc-0.2+0.14000} 2890.00p {vcc-0.2+0.14000} 2910.00p {vcc-0.2+0.14000} 2952.50p {vcc-0.2+0.14000}
+ 2972.50p {vcc-0.2+0.01000} 3015.00p {vcc-0.2+0.01000} 3035.00p {vcc-0.2+0.08800} 3077.50p {vcc-0.2+0.08800}
+ 3097.50p {vcc-0.2-0.06000} 3140.00p {vcc-0.2-0.06000} 3160.00p {vcc-0.2+0.06000} 3202.50p {vcc-0.2+0.06000}
+ 3222.50p {vcc-0.2-0.06000} 3265.00p {vcc-0.2-0.06000} 3285.00p {vcc-0.2-0.14000} 3327.50p {vcc-0.2-0.14000}
+ 3347.50p {vcc-0.2+0.06000} 3390.00p {vcc-0.2+0.06000} 3410.00p {vcc-0.2+0.14000} 3452.50p {vcc-0.2+0.14000}
+ 3472.50p {vcc-0.2+0.14000} 3515.00p {vcc-0.2+0.14000} 3535.00p {vcc-0.2+0.14000} 3577.50p {vcc-0.2+0.14000}
+ 3597.50p {vcc-0.2+0.14000} 3640.00p {vcc-0.2+0.14000} 3660.00p {vcc-0.2+0.01000} 3702.50p {vcc-0.2+0.01000}
+ 3722.50p {vcc-0.2+0.01800} 3765.00p {vcc-0.2+0.01800} 3785.00p {vcc-0.2-0.08800} 3827.50p {vcc-0.2-0.08800}
+ 3847.50p {vcc-0.2-0.14000} 3890.00p {vcc-0.2-0.14000} 3910.00p {vcc-0.2-0.14000} 3952.50p {vcc-0.2-0.14000}
+ 3972.50p {vcc-0.2-0.14000} 4015.00p {vcc-0.2-0.14000} 4035.00p {vcc-0.2+0.06000} 4077.50p {vcc-0.2+0.06000}
+ 4097.50p {vcc-0.2+0.14000} 4140.00p {vcc-0.2+0.14000} 4160.00p {vcc-0.2+0.14000} 4202.50p {vcc-0.2+0.14000}
+ 4222.50p {vcc-0.2-0.06000} 4265.00p {vcc-0.2-0.06000} 4285.00p {vcc-0.2-0.14000} 4327.50p {vcc-0.2-0.14000}
+ 4347.50p {vcc-0.2-0.14000} 4390.00p {vcc-0.2-0.14000} 4410.00p {vcc-0.2+0.06000} 4452.50p {vcc-0.2+0.06000}
+ 4472.50p {vcc-0.2-0.06000} 4515.00p {vcc-0.2-0.06000} 4535.00p {vcc-0.2-0.14000} 4577.50p {vcc-0.2-0.14000}
+ 4597.50p {vcc-0.2+0.06000} 4640.00p {vcc-0.2+0.06000} 4660.00p {vcc-0.2-0.06000} 4702.50p {vcc-0.2-0.06000}
+ 4722.50p {vcc-0.2-0.14000} 4765.00p {vcc-0.2-0.14000} 4785.00p {vcc-0.2+0.06000} 4827.50p {vcc-0.2+0.06000}
+ 4847.50p {vcc-0.2+0.14000} 4890.00p {vcc-0.2+0.14000} 4910.00p {vcc-0.2-0.06000} 4952.50p {vcc-0.2-0.06000}
+ 4972.50p {vcc-0.2+0.06000} 5015.00p {vcc-0.2+0.06000} 5035.00p {vcc-0.2+0.14000} 5077.50p {vcc-0.2+0.14000}
+ 5097.50p {vcc-0.2-0.06000} 5140.00p {vcc-0.2-0.06000} 5160.00p {vcc-0.2+0.06000} 5202.50p {vcc-0.2+0.06000}
+ 5222.50p {vcc-0.2-0.06000} 5265.00p {vcc-0.2-0.06000} 5285.00p {vcc-0.2+0.06000} 5327.50p {vcc-0.2+0.06000}
+ 5347.50p {vcc-0.2+0.14000} 5390.00p {vcc-0.2+0.14000} 5410.00p {vcc-0.2-0.06000} 5452.50p {vcc-0.2-0.06000}
+ 5472.50p {vcc-0.2+0.06000} 5515.00p {vcc-0.2+0.06000} 5535.00p {vcc-0.2+0.14000} 5577.50p {vcc-0.2+0.14000}
+ 5597.50p {vcc-0.2+0.14000} 5640.00p {vcc-0.2+0.14000} 5660.00p {vcc-0.2+0.14000} 5702.50p {vcc-0.2+0.14000}
+ 5722.50p {vcc-0.2-0.06000} 5765.00p {vcc-0.2-0.06000} 5785.00p {vcc-0.2+0.06000} 5827.50p {vcc-0.2+0.06000}
+ 5847.50p {vcc-0.2+0.14000} 5890.00p {vcc-0.2+0.14000} 5910.00p {vcc-0.2-0.06000} 5952.50p {vcc-0.2-0.06000}
+ 5972.50p {vcc-0.2-0.14000} 6015.00p {vcc-0.2-0.14000} 6035.00p {vcc-0.2-0.14000} 6077.50p {vcc-0.2-0.14000}
+ 6097.50p {vcc-0.2+0.06000} 6140.00p {vcc-0.2+0.06000} 6160.00p {vcc-0.2+0.14000} 6202.50p {vcc-0.2+0.14000}
+ 6222.50p {vcc-0.2-0.06000} 6265.00p {vcc-0.2-0.06000} 6285.00p {vcc-0.2-0.14000}
+ )
vdn dsn 0 pwl(
+ 0 {vcc-0.2+0.1400} 265.00p {vcc-0.2+0.14000} 285.00p {vcc-0.2+0.14000} 327.50p {vcc-0.2+0.14000}
+ 347.50p {vcc-0.2+0.14000} 390.00p {vcc-0.2+0.14000} 410.00p {vcc-0.2+0.14000} 452.50p {vcc-0.2+0.14000}
+ 472.50p {vcc-0.2+0.14000} 515.00p {vcc-0.2+0.14000} 535.00p {vcc-0.2+0.14000} 577.50p {vcc-0.2+0.14000}
+ 597.50p {vcc-0.2+0.14000} 640.00p {vcc-0.2+0.14000} 660.00p {vcc-0.2-0.06000} 702.50p {vcc-0.2-0.06000}
+ 722.50p {vcc-0.2+0.06000} 765.00p {vcc-0.2+0.06000} 785.00p {vcc-0.2+0.14000} 827.50p {vcc-0.2+0.14000}
+ 847.50p {vcc-0.2+0.14000} 890.00p {vcc-0.2+0.14000} 910.00p {vcc-0.2+0.14000} 952.50p {vcc-0.2+0.14000}
+ 972.50p {vcc-0.2+0.14000} 1015.00p {vcc-0.2+0.14000} 1035.00p {vcc-0.2+0.01000} 1077.50p {vcc-0.2+0.01000}
+ 1097.50p {vcc-0.2-0.11200} 1140.00p {vcc-0.2-0.11200} 1160.00p {vcc-0.2+0.06000} 1202.50p {vcc-0.2+0.06000}
+ 1222.50p {vcc-0.2+0.14000} 1265.00p {vcc-0.2+0.14000} 1285.00p {vcc-0.2+0.14000} 1327.50p {vcc-0.2+0.14000}
+ 1347.50p {vcc-0.2+0.14000} 1390.00p {vcc-0.2+0.14000} 1410.00p {vcc-0.2-0.06000} 1452.50p {vcc-0.2-0.06000}
+ 1472.50p {vcc-0.2-0.01000} 1515.00p {vcc-0.2-0.01000} 1535.00p {vcc-0.2-0.08800} 1577.50p {vcc-0.2-0.08800}
+ 1597.50p {vcc-0.2+0.06000} 1640.00p {vcc-0.2+0.06000} 1660.00p {vcc-0.2+0.14000} 1702.50p {vcc-0.2+0.14000}
+ 1722.50p {vcc-0.2+0.14000} 1765.00p {vcc-0.2+0.14000} 1785.00p {vcc-0.2+0.01000} 1827.50p {vcc-0.2+0.01000}
+ 1847.50p {vcc-0.2-0.11200} 1890.00p {vcc-0.2-0.11200} 1910.00p {vcc-0.2-0.14000} 1952.50p {vcc-0.2-0.14000}
+ 1972.50p {vcc-0.2-0.14000} 2015.00p {vcc-0.2-0.14000} 2035.00p {vcc-0.2+0.06000} 2077.50p {vcc-0.2+0.06000}
+ 2097.50p {vcc-0.2+0.14000} 2140.00p {vcc-0.2+0.14000} 2160.00p {vcc-0.2-0.06000} 2202.50p {vcc-0.2-0.06000}
+ 2222.50p {vcc-0.2-0.01000} 2265.00p {vcc-0.2-0.01000} 2285.00p {vcc-0.2+0.11200} 2327.50p {vcc-0.2+0.11200}
+ 2347.50p {vcc-0.2+0.14000} 2390.00p {vcc-0.2+0.14000} 2410.00p {vcc-0.2-0.06000} 2452.50p {vcc-0.2-0.06000}
+ 2472.50p {vcc-0.2+0.06000} 2515.00p {vcc-0.2+0.06000} 2535.00p {vcc-0.2+0.01000} 2577.50p {vcc-0.2+0.01000}
+ 2597.50p {vcc-0.2-0.11200} 2640.00p {vcc-0.2-0.11200} 2660.00p {vcc-0.2+0.06000} 2702.50p {vcc-0.2+0.06000}
+ 2722.50p {vcc-0.2+0.14000} 2765.00p {vcc-0.2+0.14000} 2785.00p {vcc-0.2-0.06000} 2827.50p {vcc-0.2-0.06000}
+ 2847.50p {vcc-0.2-0.14000} 2890.00p {vcc-0.2-0.14000} 2910.00p {vcc-0.2-0.14000} 2952.50p {vcc-0.2-0.14000}
+ 2972.50p {vcc-0.2-0.01000} 3015.00p {vcc-0.2-0.01000} 3035.00p {vcc-0.2-0.08800} 3077.50p {vcc-0.2-0.08800}
+ 3097.50p {vcc-0.2+0.06000} 3140.00p {vcc-0.2+0.06000} 3160.00p {vcc-0.2-0.06000} 3202.50p {vcc-0.2-0.06000}
+ 3222.50p {vcc-0.2+0.06000} 3265.00p {vcc-0.2+0.06000} 3285.00p {vcc-0.2+0.14000} 3327.50p {vcc-0.2+0.14000}
+ 3347.50p {vcc-0.2-0.06000} 3390.00p {vcc-0.2-0.06000} 3410.00p {vcc-0.2-0.14000} 3452.50p {vcc-0.2-0.14000}
+ 3472.50p {vcc-0.2-0.14000} 3515.00p {vcc-0.2-0.14000} 3535.00p {vcc-0.2-0.14000} 3577.50p {vcc-0.2-0.14000}
+ 3597.50p {vcc-0.2-0.14000} 3640.00p {vcc-0.2-0.14000} 3660.00p {vcc-0.2-0.01000} 3702.50p {vcc-0.2-0.01000}
+ 3722.50p {vcc-0.2-0.01800} 3765.00p {vcc-0.2-0.01800} 3785.00p {vcc-0.2+0.08800} 3827.50p {vcc-0.2+0.08800}
+ 3847.50p {vcc-0.2+0.14000} 3890.00p {vcc-0.2+0.14000} 3910.00p {vcc-0.2+0.14000} 3952.50p {vcc-0.2+0.14000}
+ 3972.50p {vcc-0.2+0.14000} 4015.00p {vcc-0.2+0.14000} 4035.00p {vcc-0.2-0.06000} 4077.50p {vcc-0.2-0.06000}
+ 4097.50p {vcc-0.2-0.14000} 4140.00p {vcc-0.2-0.14000} 4160.00p {vcc-0.2-0.14000} 4202.50p {vcc-0.2-0.14000}
+ 4222.50p {vcc-0.2+0.06000} 4265.00p {vcc-0.2+0.06000} 4285.00p {vcc-0.2+0.14000} 4327.50p {vcc-0.2+0.14000}
+ 4347.50p {vcc-0.2+0.14000} 4390.00p {vcc-0.2+0.14000} 4410.00p {vcc-0.2-0.06000} 4452.50p {vcc-0.2-0.06000}
+ 4472.50p {vcc-0.2+0.06000} 4515.00p {vcc-0.2+0.06000} 4535.00p {vcc-0.2+0.14000} 4577.50p {vcc-0.2+0.14000}
+ 4597.50p {vcc-0.2-0.06000} 4640.00p {vcc-0.2-0.06000} 4660.00p {vcc-0.2+0.06000} 4702.50p {vcc-0.2+0.06000}
+ 4722.50p {vcc-0.2+0.14000} 4765.00p {vcc-0.2+0.14000} 4785.00p {vcc-0.2-0.06000} 4827.50p {vcc-0.2-0.06000}
+ 4847.50p {vcc-0.2-0.14000} 4890.00p {vcc-0.2-0.14000} 4910.00p {vcc-0.2+0.06000} 4952.50p {vcc-0.2+0.06000}
+ 4972.50p {vcc-0.2-0.06000} 5015.00p {vcc-0.2-0.06000} 5035.00p {vcc-0.2-0.14000} 5077.50p {vcc-0.2-0.14000}
+ 5097.50p {vcc-0.2+0.06000} 5140.00p {vcc-0.2+0.06000} 5160.00p {vcc-0.2-0.06000} 5202.50p {vcc-0.2-0.06000}
+ 5222.50p {vcc-0.2+0.06000} 5265.00p {vcc-0.2+0.06000} 5285.00p {vcc-0.2-0.06000} 5327.50p {vcc-0.2-0.06000}
+ 5347.50p {vcc-0.2-0.14000} 5390.00p {vcc-0.2-0.14000} 5410.00p {vcc-0.2+0.06000} 5452.50p {vcc-0.2+0.06000}
+ 5472.50p {vcc-0.2-0.06000} 5515.00p {vcc-0.2-0.06000} 5535.00p {vcc-0.2-0.14000} 5577.50p {vcc-0.2-0.14000}
+ 5597.50p {vcc-0.2-0.14000} 5640.00p {vcc-0.2-0.14000} 5660.00p {vcc-0.2-0.14000} 5702.50p {vcc-0.2-0.14000}
+ 5722.50p {vcc-0.2+0.06000} 5765.00p {vcc-0.2+0.06000} 5785.00p {vcc-0.2-0.06000} 5827.50p {vcc-0.2-0.06000}
+ 5847.50p {vcc-0.2-0.14000} 5890.00p {vcc-0.2-0.14000} 5910.00p {vcc-0.2+0.06000} 5952.50p {vcc-0.2+0.06000}
+ 5972.50p {vcc-0.2+0.14000} 6015.00p {vcc-0.2+0.14000} 6035.00p {vcc-0.2+0.14000} 6077.50p {vcc-0.2+0.14000}
+ 6097.50p {vcc-0.2-0.06000} 6140.00p {vcc-0.2-0.06000} 6160.00p {vcc-0.2-0.14000} 6202.50p {vcc-0.2-0.14000}
+ 6222.50p {vcc-0.2+0.06000} 6265.00p {vcc-0.2+0.06000} 6285.00p {vcc-0.2+0.14000}
+ )
rdp dsp dp 50
rdn dsn dn 50

* tap codes: h = 40 LSB, about 80 mV
xeven_plus dp dn ckap ckan ep epb 0 0 0 vdd 0 vdd 0 0 0 0 0 0 0 0 vbn vcc_core vdd 0 sampler mon=0
xeven_minus dp dn ckap ckan em emb 0 0 0 vdd 0 vdd 0 vdd 0 0 0 0 0 0 vbn vcc_core vdd 0 sampler mon=0
xodd_plus dp dn ckbn2 ckbp2 op opb 0 0 0 vdd 0 vdd 0 0 0 0 0 0 0 0 vbn vcc_core vdd 0 sampler mon=0
xodd_minus dp dn ckbn2 ckbp2 om omb 0 0 0 vdd 0 vdd 0 vdd 0 0 0 0 0 0 vbn vcc_core vdd 0 sampler mon=0
xmonitor dp dn ckap ckan mon monb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn vcc vdd 0 sampler mon=1

* unroll the tap
xmux_even ep epb em emb yo yob ye yeb 0 0 vbn vcc_core vdd 0 sel_mux
xmux_odd op opb om omb ye yeb yo yob 0 0 vbn vcc_core vdd 0 sel_mux

* load the mux outputs with a demux14 input pair
xqdyep dyen ye dyet 0 npn13G2 Nx=1
xqdyen dyep yeb dyet 0 npn13G2 Nx=1
xrdyep vcc dyep 0 rppd w=2u l=2.045u
xrdyen vcc dyen 0 rppd w=2u l=2.045u
xmdyet dyet vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10
xqdyop dyon yo dyot 0 npn13G2 Nx=1
xqdyon dyop yob dyot 0 npn13G2 Nx=1
xrdyop vcc dyop 0 rppd w=2u l=2.045u
xrdyon vcc dyon 0 rppd w=2u l=2.045u
xmdyot dyot vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10

* load the monitor with a mon_retime input pair
xqmrp mrn mon mrt 0 npn13G2 Nx=1
xqmrn mrp monb mrt 0 npn13G2 Nx=1
xrmrp vcc mrp 0 rppd w=2u l=2.045u
xrmrn vcc mrn 0 rppd w=2u l=2.045u
xmmrt mrt vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10

* start near the bias and with the mux outputs apart
.nodeset v(vbn)=1.05 v(ye)={vcc} v(yeb)={vcc-0.3} v(yo)={vcc} v(yob)={vcc-0.3}

* start every HBT thermal node at zero rise
* Left free, the self-heating nodes can reach NaN in the first Newton steps and the operating point fails.
.nodeset v(xqbp.t)=0 v(xqbn.t)=0 v(xqfap.t)=0 v(xqfan.t)=0 v(xqfbp.t)=0 v(xqfbn.t)=0
+ v(xeven_plus.xqap.t)=0 v(xeven_plus.xqan.t)=0 v(xeven_plus.xqmp.t)=0 v(xeven_plus.xqmn.t)=0 v(xeven_plus.xqyp.t)=0 v(xeven_plus.xqyn.t)=0
+ v(xeven_plus.xqlp.t)=0 v(xeven_plus.xqln.t)=0 v(xeven_plus.xqtm.t)=0 v(xeven_plus.xqhm.t)=0 v(xeven_plus.xqsp.t)=0 v(xeven_plus.xqsn.t)=0
+ v(xeven_plus.xqkp.t)=0 v(xeven_plus.xqkn.t)=0 v(xeven_plus.xqcp.t)=0 v(xeven_plus.xqcn.t)=0 v(xeven_minus.xqap.t)=0 v(xeven_minus.xqan.t)=0
+ v(xeven_minus.xqmp.t)=0 v(xeven_minus.xqmn.t)=0 v(xeven_minus.xqyp.t)=0 v(xeven_minus.xqyn.t)=0 v(xeven_minus.xqlp.t)=0 v(xeven_minus.xqln.t)=0
+ v(xeven_minus.xqtm.t)=0 v(xeven_minus.xqhm.t)=0 v(xeven_minus.xqsp.t)=0 v(xeven_minus.xqsn.t)=0 v(xeven_minus.xqkp.t)=0 v(xeven_minus.xqkn.t)=0
+ v(xeven_minus.xqcp.t)=0 v(xeven_minus.xqcn.t)=0 v(xodd_plus.xqap.t)=0 v(xodd_plus.xqan.t)=0 v(xodd_plus.xqmp.t)=0 v(xodd_plus.xqmn.t)=0
+ v(xodd_plus.xqyp.t)=0 v(xodd_plus.xqyn.t)=0 v(xodd_plus.xqlp.t)=0 v(xodd_plus.xqln.t)=0 v(xodd_plus.xqtm.t)=0 v(xodd_plus.xqhm.t)=0
+ v(xodd_plus.xqsp.t)=0 v(xodd_plus.xqsn.t)=0 v(xodd_plus.xqkp.t)=0 v(xodd_plus.xqkn.t)=0 v(xodd_plus.xqcp.t)=0 v(xodd_plus.xqcn.t)=0
+ v(xodd_minus.xqap.t)=0 v(xodd_minus.xqan.t)=0 v(xodd_minus.xqmp.t)=0 v(xodd_minus.xqmn.t)=0 v(xodd_minus.xqyp.t)=0 v(xodd_minus.xqyn.t)=0
+ v(xodd_minus.xqlp.t)=0 v(xodd_minus.xqln.t)=0 v(xodd_minus.xqtm.t)=0 v(xodd_minus.xqhm.t)=0 v(xodd_minus.xqsp.t)=0 v(xodd_minus.xqsn.t)=0
+ v(xodd_minus.xqkp.t)=0 v(xodd_minus.xqkn.t)=0 v(xodd_minus.xqcp.t)=0 v(xodd_minus.xqcn.t)=0 v(xmonitor.xqap.t)=0 v(xmonitor.xqan.t)=0
+ v(xmonitor.xqmp.t)=0 v(xmonitor.xqmn.t)=0 v(xmonitor.xqyp.t)=0 v(xmonitor.xqyn.t)=0 v(xmonitor.xqlp.t)=0 v(xmonitor.xqln.t)=0
+ v(xmonitor.xqtm.t)=0 v(xmonitor.xqhm.t)=0 v(xmonitor.xqsp.t)=0 v(xmonitor.xqsn.t)=0 v(xmonitor.xqkp.t)=0 v(xmonitor.xqkn.t)=0
+ v(xmonitor.xqcp.t)=0 v(xmonitor.xqcn.t)=0 v(xmux_even.xqap.t)=0 v(xmux_even.xqan.t)=0 v(xmux_even.xqbp.t)=0 v(xmux_even.xqbn.t)=0
+ v(xmux_even.xqfp.t)=0 v(xmux_even.xqfn.t)=0 v(xmux_even.xqsa.t)=0 v(xmux_even.xqsb.t)=0 v(xmux_even.xqoa.t)=0 v(xmux_even.xqob.t)=0
+ v(xmux_even.xqda.t)=0 v(xmux_even.xqdb.t)=0 v(xmux_odd.xqap.t)=0 v(xmux_odd.xqan.t)=0 v(xmux_odd.xqbp.t)=0 v(xmux_odd.xqbn.t)=0
+ v(xmux_odd.xqfp.t)=0 v(xmux_odd.xqfn.t)=0 v(xmux_odd.xqsa.t)=0 v(xmux_odd.xqsb.t)=0 v(xmux_odd.xqoa.t)=0 v(xmux_odd.xqob.t)=0
+ v(xmux_odd.xqda.t)=0 v(xmux_odd.xqdb.t)=0 v(xqdyep.t)=0 v(xqdyen.t)=0 v(xqdyop.t)=0 v(xqdyon.t)=0
+ v(xqmrp.t)=0 v(xqmrn.t)=0

.control
set num_threads=1
echo "dfe testbench: 96 bits"
setplot const
let tend = 0
let attempt = 0
let bad = 0
* retry with other gmin settings if the operating point fails
let attempt[0] = 0
let tend[0] = 0
while tend lt 6.3990e-09
  if attempt eq 1
    option gmin=1e-14
  end
  if attempt eq 2
    option gmin=1e-12 gminfactor=3
  end
  if attempt eq 3
    option gmin=1e-13 gminfactor=5
  end
  if attempt gt 3
    let bad[0] = 1
    break
  end
  tran 1p 6400.0p 0 1p
  let tend[0] = maximum(time)
  let attempt[0] = attempt + 1
end
option gmin=1e-12 gminfactor=10
if bad gt 0
  echo "dfe testbench: the transient failed"
  quit 1
end
let ce = v(ckap) - v(ckan)
let co = v(ckbn2) - v(ckbp2)
let de = v(ye) - v(yeb)
let do = v(yo) - v(yob)
let se = v(ep) - v(epb)
let sm = v(em) - v(emb)
let so = v(op) - v(opb)
let sn = v(om) - v(omb)
let errors = 0
let decisive = 0
let checked = 0
let tedge = 0
let y = 0
let a = 0
let b = 0
meas tran tedge when ce=0 rise=1 td=421.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=483.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=546.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=608.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=671.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=733.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=796.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=858.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=921.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=983.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=1046.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=1108.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=1171.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=1233.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=1296.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=1358.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=1421.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=1483.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=1546.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=1608.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=1671.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=1733.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=1796.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=1858.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=1921.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=1983.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=2046.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=2108.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=2171.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=2233.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=2296.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=2358.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=2421.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=2483.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=2546.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=2608.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=2671.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=2733.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=2796.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=2858.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=2921.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=2983.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=3046.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=3108.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=3171.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=3233.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=3296.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=3358.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=3421.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=3483.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=3546.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=3608.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=3671.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=3733.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=3796.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=3858.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=3921.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=3983.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=4046.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=4108.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=4171.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=4233.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=4296.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=4358.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=4421.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=4483.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=4546.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=4608.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=4671.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=4733.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=4796.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=4858.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=4921.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=4983.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=5046.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=5108.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=5171.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=5233.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=5296.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=5358.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=5421.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=5483.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=5546.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=5608.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=5671.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=5733.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=5796.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=5858.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=5921.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=5983.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=6046.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=6108.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when ce=0 rise=1 td=6171.2p
let tread = tedge + 50e-12
meas tran y find de at=$&tread
meas tran a find se at=$&tread
meas tran b find sm at=$&tread
let errors = errors + (1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
meas tran tedge when co=0 rise=1 td=6233.8p
let tread = tedge + 50e-12
meas tran y find do at=$&tread
meas tran a find so at=$&tread
meas tran b find sn at=$&tread
let errors = errors + (-1*y lt 0.1)
let decisive = decisive + (a*b lt 0)
let checked = checked + 1
* time the loop at each weak bit whose neighbours in the other stream differ
* The mux of the weak bit then flips when the other mux output, its select, changes.
let loopmax = 0
let loop = 0
let tglitch = 0
meas tran tedge when co=0 rise=1 td=1108.8p
meas tran tglitch when de=0 cross=1 td=$&tedge
let loop = (tglitch - tedge)*1e12
echo "weak bit 12: clock edge to the other mux output $&loop ps"
let loopmax = loopmax + (loop - loopmax)*(loop gt loopmax)
meas tran tedge when co=0 rise=1 td=1858.8p
meas tran tglitch when de=0 cross=1 td=$&tedge
let loop = (tglitch - tedge)*1e12
echo "weak bit 24: clock edge to the other mux output $&loop ps"
let loopmax = loopmax + (loop - loopmax)*(loop gt loopmax)
meas tran tedge when ce=0 rise=1 td=2296.2p
meas tran tglitch when do=0 cross=1 td=$&tedge
let loop = (tglitch - tedge)*1e12
echo "weak bit 31: clock edge to the other mux output $&loop ps"
let loopmax = loopmax + (loop - loopmax)*(loop gt loopmax)
meas tran tedge when co=0 rise=1 td=2608.8p
meas tran tglitch when de=0 cross=1 td=$&tedge
let loop = (tglitch - tedge)*1e12
echo "weak bit 36: clock edge to the other mux output $&loop ps"
let loopmax = loopmax + (loop - loopmax)*(loop gt loopmax)

let icc = i(vicc)*1e3
let iccavg = mean(icc)
echo "bits_checked = $&checked"
echo "bit_errors = $&errors"
echo "select_decisive_bits = $&decisive"
echo "loop_delay_ps = $&loopmax"
echo "icc_core_ma = $&iccavg"
quit 0
.endc
.end
