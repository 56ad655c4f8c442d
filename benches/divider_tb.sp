* divider, demultiplexer and monitor retimer testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
* The corner sets .temp, vdd and vcc, so the deck runs under signoff sim.
.param fck=8g

.include ../ip/div2.sp
.include ../ip/demux14.sp
.include ../ip/mon_retime.sp

* copy of the cml2cmos input pair
.subckt cml_load inp inn vbn vcc vss
xqp cp inp tail vss npn13G2 Nx=1
xqn cn inn tail vss npn13G2 Nx=1
rp vcc cp 1k
rn vcc cn 1k
xmt tail vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2
.ends cml_load

* supplies, ramped so that the operating point starts from zero
vvcc vcc 0 pwl(0 0 100p {vcc})
vvdd vdd 0 pwl(0 0 100p {vdd})
vidiv1 vcc vcc_div1 0
vidiv2 vcc vcc_div2 0
videm vcc vcc_dem 0
vidom vcc vcc_dom 0
vimon vcc vcc_mon 0

* bias line, copied by an ideal buffer so that the tail gates charge at once
ibias vcc vbnref pwl(0 0 100p 100u)
xmbias vbnref vbnref 0 0 sg13_hv_nmos w=10u l=1u ng=2
ebias vbn 0 vbnref 0 1

* follower level reference
bref refb 0 v = v(vcc) - 0.15
xqref vcc refb ref 0 npn13G2 Nx=1
xmref ref vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=2

* 8 GHz clock at follower level, rising crossings at 10 ps + k/fck
vwave wave 0 pulse(-1 1 0 20p 20p {0.5/fck-20p} {1/fck})
bck8p ck8ps 0 v = v(ref) + 0.15*v(wave)
bck8n ck8ns 0 v = v(ref) - 0.15*v(wave)
rck8p ck8ps ck8p 50
rck8n ck8ns ck8n 50

* release reset while the clock is low
vrst rst 0 pwl(0 0 100p {vdd} 0.6n {vdd} 0.62n 0)

* dividers in chain
xdiv1 ck8p ck8n i1p i1n q1p q1n i1fp i1fn q1fp q1fn rst vbn vcc_div1 vdd 0 div2
xdiv2 i1fp i1fn i2p i2n q2p q2n i2fp i2fn q2fp q2fn rst vbn vcc_div2 vdd 0 div2
xload2 q2p q2n vbn vcc 0 cml_load

* data streams like the select mux outputs
* Each bit is right only from 40 ps to 100 ps after its own sampling edge. The line then
* shows the complement of that bit and, from 132.5 ps, the complement of the next bit.
vpate pate 0 pwl(
+ 0.0p 0 1100.0p 0 1120.0p 1 1165.0p 1 1185.0p 0 1225.0p 0 1245.0p 1 1290.0p 1 1310.0p 0 1350.0p 0
+ 1370.0p 1 1415.0p 1 1435.0p 0 1475.0p 0 1495.0p 1 1540.0p 1 1560.0p 0 1600.0p 0 1620.0p 1
+ 1665.0p 1 1685.0p 0 1725.0p 0 1745.0p 1 1757.5p 1 1777.5p 0 1790.0p 0 1810.0p 1 1850.0p 1
+ 1870.0p 0 1882.5p 0 1902.5p 1 1915.0p 1 1935.0p 0 1975.0p 0 1995.0p 1 2040.0p 1 2060.0p 0
+ 2100.0p 0 2120.0p 1 2165.0p 1 2185.0p 0 2225.0p 0 2245.0p 1 2290.0p 1 2310.0p 0 2350.0p 0
+ 2370.0p 1 2415.0p 1 2435.0p 0 2475.0p 0 2495.0p 1 2507.5p 1 2527.5p 0 2540.0p 0 2560.0p 1
+ 2600.0p 1 2620.0p 0 2665.0p 0 2685.0p 1 2725.0p 1 2745.0p 0 2757.5p 0 2777.5p 1 2790.0p 1
+ 2810.0p 0 2850.0p 0 2870.0p 1 2915.0p 1 2935.0p 0 2975.0p 0 2995.0p 1 3040.0p 1 3060.0p 0
+ 3100.0p 0 3120.0p 1 3165.0p 1 3185.0p 0 3225.0p 0 3245.0p 1 3257.5p 1 3277.5p 0 3290.0p 0
+ 3310.0p 1 3350.0p 1 3370.0p 0 3382.5p 0 3402.5p 1 3415.0p 1 3435.0p 0 3475.0p 0 3495.0p 1
+ 3507.5p 1 3527.5p 0 3540.0p 0 3560.0p 1 3600.0p 1 3620.0p 0 3632.5p 0 3652.5p 1 3665.0p 1
+ 3685.0p 0 3725.0p 0 3745.0p 1 3790.0p 1 3810.0p 0 3850.0p 0 3870.0p 1 3915.0p 1 3935.0p 0
+ 3975.0p 0 3995.0p 1 4007.5p 1 4027.5p 0 4040.0p 0 4060.0p 1 4100.0p 1 4120.0p 0 4165.0p 0
+ 4185.0p 1 4225.0p 1 4245.0p 0 4290.0p 0 4310.0p 1 4350.0p 1 4370.0p 0 4415.0p 0 4435.0p 1
+ 4475.0p 1 4495.0p 0 4507.5p 0 4527.5p 1 4540.0p 1 4560.0p 0 4600.0p 0 4620.0p 1 4665.0p 1
+ 4685.0p 0 4725.0p 0 4745.0p 1 4757.5p 1 4777.5p 0 4790.0p 0 4810.0p 1 4850.0p 1 4870.0p 0
+ 4882.5p 0 4902.5p 1 4915.0p 1 4935.0p 0 4975.0p 0 4995.0p 1 5040.0p 1 5060.0p 0 5100.0p 0
+ 5120.0p 1 5165.0p 1 5185.0p 0 5225.0p 0 5245.0p 1 5257.5p 1 5277.5p 0 5290.0p 0 5310.0p 1
+ 5350.0p 1 5370.0p 0 5382.5p 0 5402.5p 1 5415.0p 1 5435.0p 0 5475.0p 0 5495.0p 1 5507.5p 1
+ 5527.5p 0 5540.0p 0 5560.0p 1 5600.0p 1 5620.0p 0 5665.0p 0 5685.0p 1 5725.0p 1 5745.0p 0
+ 5757.5p 0 5777.5p 1 5790.0p 1 5810.0p 0 5850.0p 0 5870.0p 1 5915.0p 1 5935.0p 0 5975.0p 0
+ 5995.0p 1 6007.5p 1 6027.5p 0 6040.0p 0 6060.0p 1 6100.0p 1 6120.0p 0 6165.0p 0 6185.0p 1
+ 6225.0p 1 6245.0p 0 6290.0p 0 6310.0p 1 6350.0p 1 6370.0p 0 6382.5p 0 6402.5p 1 6415.0p 1
+ 6435.0p 0 6475.0p 0 6495.0p 1 6507.5p 1 6527.5p 0 6540.0p 0 6560.0p 1 6600.0p 1 6620.0p 0
+ 6632.5p 0 6652.5p 1 6665.0p 1 6685.0p 0 6725.0p 0 6745.0p 1 6757.5p 1 6777.5p 0 6790.0p 0
+ 6810.0p 1 6850.0p 1 6870.0p 0 6882.5p 0 6902.5p 1 6915.0p 1 6935.0p 0 6975.0p 0 6995.0p 1
+ 7040.0p 1 7060.0p 0 7100.0p 0 7120.0p 1 7132.5p 1 7152.5p 0 7165.0p 0 7185.0p 1 7225.0p 1
+ 7245.0p 0 7290.0p 0 7310.0p 1 7350.0p 1 7370.0p 0 7415.0p 0 7435.0p 1 7475.0p 1 7495.0p 0
+ 7540.0p 0 7560.0p 1 7600.0p 1 7620.0p 0 7665.0p 0 7685.0p 1 7725.0p 1 7745.0p 0 7757.5p 0
+ 7777.5p 1 7790.0p 1 7810.0p 0 7850.0p 0 7870.0p 1 7882.5p 1 7902.5p 0 7915.0p 0 7935.0p 1
+ 7975.0p 1 7995.0p 0 8007.5p 0 8027.5p 1 8040.0p 1 8060.0p 0 8100.0p 0 8120.0p 1 8165.0p 1
+ 8185.0p 0 8225.0p 0 8245.0p 1 8290.0p 1 8310.0p 0 8350.0p 0 8370.0p 1 8415.0p 1 8435.0p 0
+ 8475.0p 0 8495.0p 1 8507.5p 1 8527.5p 0 8540.0p 0 8560.0p 1 8600.0p 1 8620.0p 0 8665.0p 0
+ 8685.0p 1 8725.0p 1 8745.0p 0 8790.0p 0 8810.0p 1 8850.0p 1 8870.0p 0 8882.5p 0 8902.5p 1
+ 8915.0p 1 8935.0p 0 8975.0p 0 8995.0p 1 9040.0p 1 9060.0p 0 9100.0p 0 9120.0p 1 9165.0p 1
+ 9185.0p 0 9225.0p 0 9245.0p 1 9257.5p 1 9277.5p 0 9290.0p 0 9310.0p 1 9350.0p 1 9370.0p 0
+ 9382.5p 0 9402.5p 1 9415.0p 1 9435.0p 0 9475.0p 0 9495.0p 1 9540.0p 1 9560.0p 0 9600.0p 0
+ 9620.0p 1 9632.5p 1 9652.5p 0 9665.0p 0 9685.0p 1 9725.0p 1 9745.0p 0 9757.5p 0 9777.5p 1
+ 9790.0p 1 9810.0p 0 9850.0p 0 9870.0p 1 9915.0p 1 9935.0p 0 9975.0p 0 9995.0p 1 10007.5p 1
+ 10027.5p 0 10040.0p 0 10060.0p 1 10100.0p 1 10120.0p 0 10165.0p 0 10185.0p 1 10225.0p 1 10245.0p 0
+ 10257.5p 0 10277.5p 1 10290.0p 1 10310.0p 0 10350.0p 0 10370.0p 1 10382.5p 1 10402.5p 0 10415.0p 0
+ 10435.0p 1 10475.0p 1 10495.0p 0 10540.0p 0 10560.0p 1 10600.0p 1 10620.0p 0 10632.5p 0 10652.5p 1
+ 10665.0p 1 10685.0p 0 10725.0p 0 10745.0p 1 10757.5p 1 10777.5p 0 10790.0p 0 10810.0p 1 10850.0p 1
+ 10870.0p 0 10882.5p 0 10902.5p 1 10915.0p 1 10935.0p 0 10975.0p 0 10995.0p 1 11007.5p 1 11027.5p 0
+ 11040.0p 0 11060.0p 1 11100.0p 1 11120.0p 0 11165.0p 0 11185.0p 1 11225.0p 1 11245.0p 0 11257.5p 0
+ 11277.5p 1 11290.0p 1 11310.0p 0 11350.0p 0 11370.0p 1 11382.5p 1 11402.5p 0 11415.0p 0 11435.0p 1
+ 11475.0p 1 11495.0p 0 11540.0p 0 11560.0p 1 11600.0p 1 11620.0p 0 11665.0p 0 11685.0p 1 11725.0p 1
+ 11745.0p 0 11790.0p 0 11810.0p 1 11850.0p 1 11870.0p 0 11882.5p 0 11902.5p 1 11915.0p 1 11935.0p 0
+ 11975.0p 0 11995.0p 1 12007.5p 1 12027.5p 0 12040.0p 0 12060.0p 1 12100.0p 1 12120.0p 0 12165.0p 0
+ 12185.0p 1 12225.0p 1 12245.0p 0 12257.5p 0 12277.5p 1 12290.0p 1 12310.0p 0 12350.0p 0 12370.0p 1
+ 12415.0p 1 12435.0p 0 12475.0p 0 12495.0p 1 12540.0p 1 12560.0p 0 12600.0p 0 12620.0p 1 12632.5p 1
+ 12652.5p 0 12665.0p 0 12685.0p 1 12725.0p 1 12745.0p 0 12790.0p 0 12810.0p 1 12850.0p 1 12870.0p 0
+ 12882.5p 0 12902.5p 1 12915.0p 1 12935.0p 0 12975.0p 0 12995.0p 1 13007.5p 1 13027.5p 0 13040.0p 0
+ 13060.0p 1 13100.0p 1 13120.0p 0 13132.5p 0 13152.5p 1 13165.0p 1 13185.0p 0 13225.0p 0 13245.0p 1
+ 13290.0p 1 13310.0p 0 13350.0p 0 13370.0p 1 13382.5p 1 13402.5p 0 13415.0p 0 13435.0p 1 13475.0p 1
+ 13495.0p 0 13507.5p 0 13527.5p 1 13540.0p 1 13560.0p 0 13600.0p 0 13620.0p 1 13632.5p 1 13652.5p 0
+ 13665.0p 0 13685.0p 1 13725.0p 1 13745.0p 0 13790.0p 0 13810.0p 1 13850.0p 1 13870.0p 0 13915.0p 0
+ 13935.0p 1 13975.0p 1 13995.0p 0 14007.5p 0 14027.5p 1 14040.0p 1 14060.0p 0 14100.0p 0 14120.0p 1
+ 14132.5p 1 14152.5p 0 14165.0p 0 14185.0p 1 14225.0p 1 14245.0p 0 14290.0p 0 14310.0p 1 14350.0p 1
+ 14370.0p 0 14415.0p 0 14435.0p 1 14475.0p 1 14495.0p 0 14507.5p 0 14527.5p 1 14540.0p 1 14560.0p 0
+ 14600.0p 0 14620.0p 1 14665.0p 1 14685.0p 0 14725.0p 0 14745.0p 1 14757.5p 1 14777.5p 0 14790.0p 0
+ 14810.0p 1 14850.0p 1 14870.0p 0 14915.0p 0 14935.0p 1 14975.0p 1 14995.0p 0 15007.5p 0 15027.5p 1
+ 15040.0p 1 15060.0p 0 15100.0p 0 15120.0p 1 15165.0p 1 15185.0p 0 15225.0p 0 15245.0p 1 15257.5p 1
+ 15277.5p 0 15290.0p 0 15310.0p 1 15350.0p 1 15370.0p 0 15382.5p 0 15402.5p 1 15415.0p 1 15435.0p 0
+ 15475.0p 0 15495.0p 1 15507.5p 1 15527.5p 0 15540.0p 0 15560.0p 1 15600.0p 1 15620.0p 0 15632.5p 0
+ 15652.5p 1 15665.0p 1 15685.0p 0 15725.0p 0 15745.0p 1 15757.5p 1 15777.5p 0 15790.0p 0 15810.0p 1
+ 15850.0p 1 15870.0p 0 15882.5p 0 15902.5p 1 15915.0p 1 15935.0p 0 15975.0p 0 15995.0p 1 16007.5p 1
+ 16027.5p 0 16040.0p 0 16060.0p 1 16100.0p 1 16120.0p 0 16165.0p 0 16185.0p 1 16225.0p 1 16245.0p 0
+ 16290.0p 0 16310.0p 1 16350.0p 1 16370.0p 0 16415.0p 0 16435.0p 1 16475.0p 1 16495.0p 0 16540.0p 0
+ 16560.0p 1 16600.0p 1 16620.0p 0 16665.0p 0 16685.0p 1 16725.0p 1 16745.0p 0 16790.0p 0 16810.0p 1
+ 16850.0p 1 16870.0p 0 16882.5p 0 16902.5p 1 16915.0p 1 16935.0p 0 16975.0p 0 16995.0p 1 17040.0p 1
+ 17060.0p 0 17100.0p 0 17120.0p 1 17165.0p 1 17185.0p 0 17225.0p 0 17245.0p 1 17290.0p 1 17310.0p 0
+ 17350.0p 0 17370.0p 1 17415.0p 1 17435.0p 0 17475.0p 0 17495.0p 1 17540.0p 1 17560.0p 0 17600.0p 0
+ 17620.0p 1 17632.5p 1 17652.5p 0 17665.0p 0 17685.0p 1 17725.0p 1 17745.0p 0 17757.5p 0 17777.5p 1
+ 17790.0p 1 17810.0p 0 17850.0p 0 17870.0p 1 17915.0p 1 17935.0p 0 17975.0p 0 17995.0p 1 18040.0p 1
+ 18060.0p 0 18100.0p 0 18120.0p 1 18165.0p 1 18185.0p 0 18225.0p 0 18245.0p 1 18290.0p 1 18310.0p 0
+ 18350.0p 0 18370.0p 1 18382.5p 1 18402.5p 0 18415.0p 0 18435.0p 1 18475.0p 1 18495.0p 0 18540.0p 0
+ 18560.0p 1 18600.0p 1 18620.0p 0 18632.5p 0 18652.5p 1 18665.0p 1 18685.0p 0 18725.0p 0 18745.0p 1
+ 18790.0p 1 18810.0p 0 18850.0p 0 18870.0p 1 18915.0p 1 18935.0p 0 18975.0p 0 18995.0p 1)
vpato pato 0 pwl(
+ 0.0p 0 1102.5p 0 1122.5p 1 1162.5p 1 1182.5p 0 1195.0p 0 1215.0p 1 1227.5p 1 1247.5p 0 1287.5p 0
+ 1307.5p 1 1320.0p 1 1340.0p 0 1352.5p 0 1372.5p 1 1412.5p 1 1432.5p 0 1477.5p 0 1497.5p 1
+ 1537.5p 1 1557.5p 0 1602.5p 0 1622.5p 1 1662.5p 1 1682.5p 0 1727.5p 0 1747.5p 1 1787.5p 1
+ 1807.5p 0 1820.0p 0 1840.0p 1 1852.5p 1 1872.5p 0 1912.5p 0 1932.5p 1 1945.0p 1 1965.0p 0
+ 1977.5p 0 1997.5p 1 2037.5p 1 2057.5p 0 2102.5p 0 2122.5p 1 2162.5p 1 2182.5p 0 2195.0p 0
+ 2215.0p 1 2227.5p 1 2247.5p 0 2287.5p 0 2307.5p 1 2352.5p 1 2372.5p 0 2412.5p 0 2432.5p 1
+ 2477.5p 1 2497.5p 0 2537.5p 0 2557.5p 1 2570.0p 1 2590.0p 0 2602.5p 0 2622.5p 1 2662.5p 1
+ 2682.5p 0 2727.5p 0 2747.5p 1 2787.5p 1 2807.5p 0 2820.0p 0 2840.0p 1 2852.5p 1 2872.5p 0
+ 2912.5p 0 2932.5p 1 2945.0p 1 2965.0p 0 2977.5p 0 2997.5p 1 3037.5p 1 3057.5p 0 3070.0p 0
+ 3090.0p 1 3102.5p 1 3122.5p 0 3162.5p 0 3182.5p 1 3227.5p 1 3247.5p 0 3287.5p 0 3307.5p 1
+ 3320.0p 1 3340.0p 0 3352.5p 0 3372.5p 1 3412.5p 1 3432.5p 0 3445.0p 0 3465.0p 1 3477.5p 1
+ 3497.5p 0 3537.5p 0 3557.5p 1 3570.0p 1 3590.0p 0 3602.5p 0 3622.5p 1 3662.5p 1 3682.5p 0
+ 3727.5p 0 3747.5p 1 3787.5p 1 3807.5p 0 3852.5p 0 3872.5p 1 3912.5p 1 3932.5p 0 3945.0p 0
+ 3965.0p 1 3977.5p 1 3997.5p 0 4037.5p 0 4057.5p 1 4070.0p 1 4090.0p 0 4102.5p 0 4122.5p 1
+ 4162.5p 1 4182.5p 0 4227.5p 0 4247.5p 1 4287.5p 1 4307.5p 0 4352.5p 0 4372.5p 1 4412.5p 1
+ 4432.5p 0 4445.0p 0 4465.0p 1 4477.5p 1 4497.5p 0 4537.5p 0 4557.5p 1 4602.5p 1 4622.5p 0
+ 4662.5p 0 4682.5p 1 4695.0p 1 4715.0p 0 4727.5p 0 4747.5p 1 4787.5p 1 4807.5p 0 4852.5p 0
+ 4872.5p 1 4912.5p 1 4932.5p 0 4945.0p 0 4965.0p 1 4977.5p 1 4997.5p 0 5037.5p 0 5057.5p 1
+ 5102.5p 1 5122.5p 0 5162.5p 0 5182.5p 1 5195.0p 1 5215.0p 0 5227.5p 0 5247.5p 1 5287.5p 1
+ 5307.5p 0 5320.0p 0 5340.0p 1 5352.5p 1 5372.5p 0 5412.5p 0 5432.5p 1 5445.0p 1 5465.0p 0
+ 5477.5p 0 5497.5p 1 5537.5p 1 5557.5p 0 5570.0p 0 5590.0p 1 5602.5p 1 5622.5p 0 5662.5p 0
+ 5682.5p 1 5695.0p 1 5715.0p 0 5727.5p 0 5747.5p 1 5787.5p 1 5807.5p 0 5820.0p 0 5840.0p 1
+ 5852.5p 1 5872.5p 0 5912.5p 0 5932.5p 1 5945.0p 1 5965.0p 0 5977.5p 0 5997.5p 1 6037.5p 1
+ 6057.5p 0 6102.5p 0 6122.5p 1 6162.5p 1 6182.5p 0 6227.5p 0 6247.5p 1 6287.5p 1 6307.5p 0
+ 6352.5p 0 6372.5p 1 6412.5p 1 6432.5p 0 6477.5p 0 6497.5p 1 6537.5p 1 6557.5p 0 6602.5p 0
+ 6622.5p 1 6662.5p 1 6682.5p 0 6727.5p 0 6747.5p 1 6787.5p 1 6807.5p 0 6820.0p 0 6840.0p 1
+ 6852.5p 1 6872.5p 0 6912.5p 0 6932.5p 1 6977.5p 1 6997.5p 0 7037.5p 0 7057.5p 1 7102.5p 1
+ 7122.5p 0 7162.5p 0 7182.5p 1 7227.5p 1 7247.5p 0 7287.5p 0 7307.5p 1 7352.5p 1 7372.5p 0
+ 7412.5p 0 7432.5p 1 7477.5p 1 7497.5p 0 7537.5p 0 7557.5p 1 7570.0p 1 7590.0p 0 7602.5p 0
+ 7622.5p 1 7662.5p 1 7682.5p 0 7695.0p 0 7715.0p 1 7727.5p 1 7747.5p 0 7787.5p 0 7807.5p 1
+ 7852.5p 1 7872.5p 0 7912.5p 0 7932.5p 1 7977.5p 1 7997.5p 0 8037.5p 0 8057.5p 1 8102.5p 1
+ 8122.5p 0 8162.5p 0 8182.5p 1 8227.5p 1 8247.5p 0 8287.5p 0 8307.5p 1 8320.0p 1 8340.0p 0
+ 8352.5p 0 8372.5p 1 8412.5p 1 8432.5p 0 8477.5p 0 8497.5p 1 8537.5p 1 8557.5p 0 8570.0p 0
+ 8590.0p 1 8602.5p 1 8622.5p 0 8662.5p 0 8682.5p 1 8727.5p 1 8747.5p 0 8787.5p 0 8807.5p 1
+ 8852.5p 1 8872.5p 0 8912.5p 0 8932.5p 1 8977.5p 1 8997.5p 0 9037.5p 0 9057.5p 1 9070.0p 1
+ 9090.0p 0 9102.5p 0 9122.5p 1 9162.5p 1 9182.5p 0 9195.0p 0 9215.0p 1 9227.5p 1 9247.5p 0
+ 9287.5p 0 9307.5p 1 9320.0p 1 9340.0p 0 9352.5p 0 9372.5p 1 9412.5p 1 9432.5p 0 9445.0p 0
+ 9465.0p 1 9477.5p 1 9497.5p 0 9537.5p 0 9557.5p 1 9602.5p 1 9622.5p 0 9662.5p 0 9682.5p 1
+ 9727.5p 1 9747.5p 0 9787.5p 0 9807.5p 1 9820.0p 1 9840.0p 0 9852.5p 0 9872.5p 1 9912.5p 1
+ 9932.5p 0 9977.5p 0 9997.5p 1 10037.5p 1 10057.5p 0 10102.5p 0 10122.5p 1 10162.5p 1 10182.5p 0
+ 10227.5p 0 10247.5p 1 10287.5p 1 10307.5p 0 10320.0p 0 10340.0p 1 10352.5p 1 10372.5p 0 10412.5p 0
+ 10432.5p 1 10477.5p 1 10497.5p 0 10537.5p 0 10557.5p 1 10570.0p 1 10590.0p 0 10602.5p 0 10622.5p 1
+ 10662.5p 1 10682.5p 0 10695.0p 0 10715.0p 1 10727.5p 1 10747.5p 0 10787.5p 0 10807.5p 1 10852.5p 1
+ 10872.5p 0 10912.5p 0 10932.5p 1 10977.5p 1 10997.5p 0 11037.5p 0 11057.5p 1 11070.0p 1 11090.0p 0
+ 11102.5p 0 11122.5p 1 11162.5p 1 11182.5p 0 11195.0p 0 11215.0p 1 11227.5p 1 11247.5p 0 11287.5p 0
+ 11307.5p 1 11320.0p 1 11340.0p 0 11352.5p 0 11372.5p 1 11412.5p 1 11432.5p 0 11477.5p 0 11497.5p 1
+ 11537.5p 1 11557.5p 0 11570.0p 0 11590.0p 1 11602.5p 1 11622.5p 0 11662.5p 0 11682.5p 1 11727.5p 1
+ 11747.5p 0 11787.5p 0 11807.5p 1 11820.0p 1 11840.0p 0 11852.5p 0 11872.5p 1 11912.5p 1 11932.5p 0
+ 11977.5p 0 11997.5p 1 12037.5p 1 12057.5p 0 12102.5p 0 12122.5p 1 12162.5p 1 12182.5p 0 12195.0p 0
+ 12215.0p 1 12227.5p 1 12247.5p 0 12287.5p 0 12307.5p 1 12320.0p 1 12340.0p 0 12352.5p 0 12372.5p 1
+ 12412.5p 1 12432.5p 0 12445.0p 0 12465.0p 1 12477.5p 1 12497.5p 0 12537.5p 0 12557.5p 1 12570.0p 1
+ 12590.0p 0 12602.5p 0 12622.5p 1 12662.5p 1 12682.5p 0 12695.0p 0 12715.0p 1 12727.5p 1 12747.5p 0
+ 12787.5p 0 12807.5p 1 12852.5p 1 12872.5p 0 12912.5p 0 12932.5p 1 12945.0p 1 12965.0p 0 12977.5p 0
+ 12997.5p 1 13037.5p 1 13057.5p 0 13102.5p 0 13122.5p 1 13162.5p 1 13182.5p 0 13227.5p 0 13247.5p 1
+ 13287.5p 1 13307.5p 0 13352.5p 0 13372.5p 1 13412.5p 1 13432.5p 0 13477.5p 0 13497.5p 1 13537.5p 1
+ 13557.5p 0 13570.0p 0 13590.0p 1 13602.5p 1 13622.5p 0 13662.5p 0 13682.5p 1 13695.0p 1 13715.0p 0
+ 13727.5p 0 13747.5p 1 13787.5p 1 13807.5p 0 13820.0p 0 13840.0p 1 13852.5p 1 13872.5p 0 13912.5p 0
+ 13932.5p 1 13977.5p 1 13997.5p 0 14037.5p 0 14057.5p 1 14102.5p 1 14122.5p 0 14162.5p 0 14182.5p 1
+ 14227.5p 1 14247.5p 0 14287.5p 0 14307.5p 1 14320.0p 1 14340.0p 0 14352.5p 0 14372.5p 1 14412.5p 1
+ 14432.5p 0 14477.5p 0 14497.5p 1 14537.5p 1 14557.5p 0 14602.5p 0 14622.5p 1 14662.5p 1 14682.5p 0
+ 14695.0p 0 14715.0p 1 14727.5p 1 14747.5p 0 14787.5p 0 14807.5p 1 14852.5p 1 14872.5p 0 14912.5p 0
+ 14932.5p 1 14977.5p 1 14997.5p 0 15037.5p 0 15057.5p 1 15070.0p 1 15090.0p 0 15102.5p 0 15122.5p 1
+ 15162.5p 1 15182.5p 0 15195.0p 0 15215.0p 1 15227.5p 1 15247.5p 0 15287.5p 0 15307.5p 1 15352.5p 1
+ 15372.5p 0 15412.5p 0 15432.5p 1 15445.0p 1 15465.0p 0 15477.5p 0 15497.5p 1 15537.5p 1 15557.5p 0
+ 15570.0p 0 15590.0p 1 15602.5p 1 15622.5p 0 15662.5p 0 15682.5p 1 15727.5p 1 15747.5p 0 15787.5p 0
+ 15807.5p 1 15820.0p 1 15840.0p 0 15852.5p 0 15872.5p 1 15912.5p 1 15932.5p 0 15977.5p 0 15997.5p 1
+ 16037.5p 1 16057.5p 0 16070.0p 0 16090.0p 1 16102.5p 1 16122.5p 0 16162.5p 0 16182.5p 1 16195.0p 1
+ 16215.0p 0 16227.5p 0 16247.5p 1 16287.5p 1 16307.5p 0 16352.5p 0 16372.5p 1 16412.5p 1 16432.5p 0
+ 16445.0p 0 16465.0p 1 16477.5p 1 16497.5p 0 16537.5p 0 16557.5p 1 16570.0p 1 16590.0p 0 16602.5p 0
+ 16622.5p 1 16662.5p 1 16682.5p 0 16695.0p 0 16715.0p 1 16727.5p 1 16747.5p 0 16787.5p 0 16807.5p 1
+ 16820.0p 1 16840.0p 0 16852.5p 0 16872.5p 1 16912.5p 1 16932.5p 0 16977.5p 0 16997.5p 1 17037.5p 1
+ 17057.5p 0 17070.0p 0 17090.0p 1 17102.5p 1 17122.5p 0 17162.5p 0 17182.5p 1 17195.0p 1 17215.0p 0
+ 17227.5p 0 17247.5p 1 17287.5p 1 17307.5p 0 17352.5p 0 17372.5p 1 17412.5p 1 17432.5p 0 17477.5p 0
+ 17497.5p 1 17537.5p 1 17557.5p 0 17602.5p 0 17622.5p 1 17662.5p 1 17682.5p 0 17695.0p 0 17715.0p 1
+ 17727.5p 1 17747.5p 0 17787.5p 0 17807.5p 1 17820.0p 1 17840.0p 0 17852.5p 0 17872.5p 1 17912.5p 1
+ 17932.5p 0 17977.5p 0 17997.5p 1 18037.5p 1 18057.5p 0 18070.0p 0 18090.0p 1 18102.5p 1 18122.5p 0
+ 18162.5p 0 18182.5p 1 18227.5p 1 18247.5p 0 18287.5p 0 18307.5p 1 18352.5p 1 18372.5p 0 18412.5p 0
+ 18432.5p 1 18445.0p 1 18465.0p 0 18477.5p 0 18497.5p 1 18537.5p 1 18557.5p 0 18602.5p 0 18622.5p 1
+ 18662.5p 1 18682.5p 0 18695.0p 0 18715.0p 1 18727.5p 1 18747.5p 0 18787.5p 0 18807.5p 1 18820.0p 1
+ 18840.0p 0 18852.5p 0 18872.5p 1 18912.5p 1 18932.5p 0 18945.0p 0 18965.0p 1 18977.5p 1 18997.5p 0
+ 19037.5p 0 19057.5p 1)

* monitor decisions, changing 30 ps after each even sampling edge
vpatm patm 0 pwl(
+ 0.0p 0 1030.0p 0 1050.0p 1 1155.0p 1 1175.0p 0 1280.0p 0 1300.0p 1 1405.0p 1 1425.0p 0 1530.0p 0
+ 1550.0p 1 1655.0p 1 1675.0p 0 1780.0p 0 1800.0p 1 2655.0p 1 2675.0p 0 3405.0p 0 3425.0p 1
+ 3530.0p 1 3550.0p 0 4155.0p 0 4175.0p 1 4405.0p 1 4425.0p 0 4905.0p 0 4925.0p 1 5030.0p 1
+ 5050.0p 0 5155.0p 0 5175.0p 1 5280.0p 1 5300.0p 0 5655.0p 0 5675.0p 1 6155.0p 1 6175.0p 0
+ 6405.0p 0 6425.0p 1 6530.0p 1 6550.0p 0 6905.0p 0 6925.0p 1 7030.0p 1 7050.0p 0 7155.0p 0
+ 7175.0p 1 7405.0p 1 7425.0p 0 7655.0p 0 7675.0p 1 8030.0p 1 8050.0p 0 8155.0p 0 8175.0p 1
+ 8280.0p 1 8300.0p 0 8405.0p 0 8425.0p 1 8530.0p 1 8550.0p 0 8780.0p 0 8800.0p 1 9405.0p 1
+ 9425.0p 0 9530.0p 0 9550.0p 1 9655.0p 1 9675.0p 0 10155.0p 0 10175.0p 1 10530.0p 1 10550.0p 0
+ 10905.0p 0 10925.0p 1 11030.0p 1 11050.0p 0 11280.0p 0 11300.0p 1 11405.0p 1 11425.0p 0 11655.0p 0
+ 11675.0p 1 11905.0p 1 11925.0p 0 12030.0p 0 12050.0p 1 12280.0p 1 12300.0p 0 12405.0p 0 12425.0p 1
+ 12530.0p 1 12550.0p 0 12655.0p 0 12675.0p 1 12905.0p 1 12925.0p 0 13030.0p 0 13050.0p 1 13530.0p 1
+ 13550.0p 0 13655.0p 0 13675.0p 1 13905.0p 1 13925.0p 0 14280.0p 0 14300.0p 1 14530.0p 1 14550.0p 0
+ 14655.0p 0 14675.0p 1 14780.0p 1 14800.0p 0 15030.0p 0 15050.0p 1 15155.0p 1 15175.0p 0 15280.0p 0
+ 15300.0p 1 15655.0p 1 15675.0p 0 15780.0p 0 15800.0p 1 16155.0p 1 16175.0p 0 16405.0p 0 16425.0p 1
+ 16655.0p 1 16675.0p 0 16905.0p 0 16925.0p 1 17030.0p 1 17050.0p 0 17155.0p 0 17175.0p 1 17280.0p 1
+ 17300.0p 0 17405.0p 0 17425.0p 1 17530.0p 1 17550.0p 0 17655.0p 0 17675.0p 1 18530.0p 1 18550.0p 0)
bdep deps 0 v = v(vcc) - 0.3 + 0.3*v(pate)
bden dens 0 v = v(vcc) - 0.3*v(pate)
bdop dops 0 v = v(vcc) - 0.3 + 0.3*v(pato)
bdon dons 0 v = v(vcc) - 0.3*v(pato)
bdmp dmps 0 v = v(vcc) - 0.3 + 0.3*v(patm)
bdmn dmns 0 v = v(vcc) - 0.3*v(patm)
rdep deps dep 50
rden dens den 50
rdop dops dop 50
rdon dons don 50
rdmp dmps dmp 50
rdmn dmns dmn 50

* demultiplexers and monitor retimer
xdem dep den q1fp q1fn q2fp q2fn ev0p ev0n ev1p ev1n ev2p ev2n ev3p ev3n vbn vcc_dem 0 demux14
xdom dop don i1fp i1fn q2fp q2fn od0p od0n od1p od1n od2p od2n od3p od3n vbn vcc_dom 0 demux14
xmon dmp dmn i2fp i2fn mqp mqn vbn vcc_mon 0 mon_retime

* cml2cmos inputs on every output
xle0 ev0p ev0n vbn vcc 0 cml_load
xle1 ev1p ev1n vbn vcc 0 cml_load
xle2 ev2p ev2n vbn vcc 0 cml_load
xle3 ev3p ev3n vbn vcc 0 cml_load
xlo0 od0p od0n vbn vcc 0 cml_load
xlo1 od1p od1n vbn vcc 0 cml_load
xlo2 od2p od2n vbn vcc 0 cml_load
xlo3 od3p od3n vbn vcc 0 cml_load
xlm mqp mqn vbn vcc 0 cml_load

.control
set num_threads=1
set noinit
let t0 = 1.01e-9
let ui2 = 125e-12
let nbits = 144
let nwords = 32
let tshift = 0
let step = 1e-12
let failed = 0

echo running the 8 GHz transient
save ck8p ck8n i1p i1n q1p q1n i1fp i1fn q1fp q1fn i2fp i2fn q2fp q2fn dep den dop don dmp dmn pate pato patm
save xdem.d2p xdem.d2n xdom.d2p xdom.d2n xdem.ap xdem.an xdem.bp xdem.bn xdom.ap xdom.an xdom.bp xdom.bn
save ev0p ev0n ev1p ev1n ev2p ev2n ev3p ev3n od0p od0n od1p od1n od2p od2n od3p od3n mqp mqn
save vidiv1#branch vidiv2#branch videm#branch vidom#branch vimon#branch vvdd#branch
tran 1p 19.31n
linearize

* supply currents while data flows
let idiv1 = -1
let idiv2 = -1
let idem = -1
let idom = -1
let imon = -1
let iddall = 1
meas tran idiv1 avg vidiv1#branch from=4n to=18.8n > /dev/null
meas tran idiv2 avg vidiv2#branch from=4n to=18.8n > /dev/null
meas tran idem avg videm#branch from=4n to=18.8n > /dev/null
meas tran idom avg vidom#branch from=4n to=18.8n > /dev/null
meas tran imon avg vimon#branch from=4n to=18.8n > /dev/null
meas tran iddall avg vvdd#branch from=4n to=18.8n > /dev/null
if idiv1 lt 0 or idiv2 lt 0 or idem lt 0 or idom lt 0 or imon lt 0 or iddall gt 0.5
  let failed = 1
end

let vck4e = v(q1fp) - v(q1fn)
let vck4o = v(i1fp) - v(i1fn)
let vck2 = v(q2fp) - v(q2fn)
let vckm = v(i2fp) - v(i2fn)
let vde = v(xdem.d2p) - v(xdem.d2n)
let vdo = v(xdom.d2p) - v(xdom.d2n)
let vdm = v(dmp) - v(dmn)

* first ck2 rising edge once the pipeline is full
let tck2 = -1
meas tran tck2 when vck2=0 rise=1 from=3n > /dev/null
if tck2 lt 0
  echo ck2 never rose
  quit 1
end

* sample every output in the middle of its word
echo sampling outputs
let outs = vector(9*nwords)
let n = 0
while n lt nwords
  let ix = floor((tck2 + 250e-12 + n*500e-12)/step + 0.5)
  let outs[n] = v(ev0p)[ix] gt v(ev0n)[ix]
  let outs[nwords + n] = v(ev1p)[ix] gt v(ev1n)[ix]
  let outs[2*nwords + n] = v(ev2p)[ix] gt v(ev2n)[ix]
  let outs[3*nwords + n] = v(ev3p)[ix] gt v(ev3n)[ix]
  let outs[4*nwords + n] = v(od0p)[ix] gt v(od0n)[ix]
  let outs[5*nwords + n] = v(od1p)[ix] gt v(od1n)[ix]
  let outs[6*nwords + n] = v(od2p)[ix] gt v(od2n)[ix]
  let outs[7*nwords + n] = v(od3p)[ix] gt v(od3n)[ix]
  let outs[8*nwords + n] = v(mqp)[ix] gt v(mqn)[ix]
  let n = n + 1
end

* expected bits, read from the stimulus in the middle of each valid window
let expe = vector(nbits)
let expo = vector(nbits)
let expm = vector(nbits)
let k = 0
while k lt nbits
  let ix = floor((t0 + tshift + k*ui2 + 70e-12)/step + 0.5)
  let expe[k] = v(pate)[ix] gt 0.5
  let ix = floor((t0 + k*ui2 + 90e-12)/step + 0.5)
  let expm[k] = v(patm)[ix] gt 0.5
  let ix = floor((t0 + tshift + 62.5e-12 + k*ui2 + 70e-12)/step + 0.5)
  let expo[k] = v(pato)[ix] gt 0.5
  let k = k + 1
end

* find the bit offset of each stream by the fewest errors, lines in order
echo aligning streams
let kfirst = floor((tck2 - t0)/ui2) - 12
let best = vector(3)
let besterr = vector(3)
let stream = 0
while stream lt 3
  let besterr[stream] = 1e9
  let s = kfirst
  while s lt kfirst + 16
    let errs = 0
    let n = 0
    while n lt nwords
      let j = 0
      let lines = 4
      if stream eq 2
        let lines = 1
      end
      while j lt lines
        let kk = 4*n + s + j
        if kk lt 0 or kk gt nbits - 1
          let errs = errs + 1
        else
          if stream eq 0
            let want = expe[kk]
          end
          if stream eq 1
            let want = expo[kk]
          end
          if stream eq 2
            let want = expm[kk]
          end
          if outs[(4*stream + j)*nwords + n] ne want
            let errs = errs + 1
          end
        end
        let j = j + 1
      end
      let n = n + 1
    end
    if errs lt besterr[stream]
      let besterr[stream] = errs
      let best[stream] = s
    end
    let s = s + 1
  end
  let stream = stream + 1
end

* age of each line at the ck2 rising edge that loads it (sampling edge to that ck2 edge)
let agee = vector(4)
let ageo = vector(4)
let j = 0
while j lt 4
  let agee[j] = (tck2 - (t0 + (best[0] + j)*ui2))*1e12
  let ageo[j] = (tck2 - (t0 + 62.5e-12 + (best[1] + j)*ui2))*1e12
  let j = j + 1
end
let tfrom = tck2 - 250e-12
let tmon = -1
meas tran tmon when vckm=0 rise=1 from=$&tfrom > /dev/null
if tmon lt 0
  let failed = 1
end
let agem = (tmon - (t0 + best[2]*ui2))*1e12
let monline = best[2] - best[0]

* output delay after ck2 rising, from the first change on any line of each demux
let tout = vector(2)
let stream = 0
while stream lt 2
  let tx = -1
  let n = 1
  while n lt nwords and tx lt 0
    let j = 0
    while j lt 4 and tx lt 0
      let line = (4*stream + j)*nwords + n
      if outs[line] ne outs[line - 1]
        let tfrom = tck2 + n*500e-12 - 100e-12
        if stream eq 0 and j eq 0
          let vo = v(ev0p) - v(ev0n)
        end
        if stream eq 0 and j eq 1
          let vo = v(ev1p) - v(ev1n)
        end
        if stream eq 0 and j eq 2
          let vo = v(ev2p) - v(ev2n)
        end
        if stream eq 0 and j eq 3
          let vo = v(ev3p) - v(ev3n)
        end
        if stream eq 1 and j eq 0
          let vo = v(od0p) - v(od0n)
        end
        if stream eq 1 and j eq 1
          let vo = v(od1p) - v(od1n)
        end
        if stream eq 1 and j eq 2
          let vo = v(od2p) - v(od2n)
        end
        if stream eq 1 and j eq 3
          let vo = v(od3p) - v(od3n)
        end
        meas tran tx when vo=0 cross=1 from=$&tfrom > /dev/null
        let tout[stream] = (tx - tck2 - n*500e-12)*1e12
      end
      let j = j + 1
    end
    let n = n + 1
  end
  if tx lt 0
    let failed = 1
  end
  let stream = stream + 1
end

* capture margins of the first stage over eight bits, window taken at the capture latch inputs
echo measuring capture margins
let margins = vector(4)
let margins[0] = 1e3
let margins[1] = 1e3
let margins[2] = 1e3
let margins[3] = 1e3
let stream = 0
while stream lt 2
  if stream eq 0
    let vd = vde
    let vc = vck4e
    let toff = 0
  else
    let vd = vdo
    let vc = vck4o
    let toff = 62.5e-12
  end
  let k = 40
  while k lt 48
    let tk = t0 + tshift + toff + k*ui2
    let tfrom = tk + 45e-12
    let ts = -1
    meas tran ts when vd=0 cross=1 from=$&tfrom > /dev/null
    let tfrom = ts + 30e-12
    let te = -1
    meas tran te when vd=0 cross=1 from=$&tfrom > /dev/null
    let tfrom = tk
    let tc = -1
    meas tran tc when vc=0 cross=1 from=$&tfrom > /dev/null
    if ts lt 0 or te lt 0 or tc lt 0
      let failed = 1
    end
    let early = (tc - ts)*1e12
    let late = (te - tc)*1e12
    if early lt margins[2*stream]
      let margins[2*stream] = early
    end
    if late lt margins[2*stream + 1]
      let margins[2*stream + 1] = late
    end
    let k = k + 1
  end
  let stream = stream + 1
end

* distance between the stage 1 outputs changing and the ck2 edges
let stage2 = vector(2)
let stream = 0
while stream lt 2
  if stream eq 0
    let va = v(xdem.ap) - v(xdem.an)
    let vb = v(xdem.bp) - v(xdem.bn)
  else
    let va = v(xdom.ap) - v(xdom.an)
    let vb = v(xdom.bp) - v(xdom.bn)
  end
  let tfrom = tck2 + 1e-9
  let ta = -1
  let tb = -1
  meas tran ta when va=0 cross=1 from=$&tfrom > /dev/null
  meas tran tb when vb=0 cross=1 from=$&tfrom > /dev/null
  if ta lt 0 or tb lt 0
    let failed = 1
  end
  let ya = (tck2 - ta)/250e-12
  let ya = (ya - floor(ya))*250
  let yb = (tck2 - tb)/250e-12
  let yb = (yb - floor(yb))*250
  let worst = ya
  if 250 - ya lt worst
    let worst = 250 - ya
  end
  if yb lt worst
    let worst = yb
  end
  if 250 - yb lt worst
    let worst = 250 - yb
  end
  let stage2[stream] = worst
  let stream = stream + 1
end

* where the monitor retimer samples inside its 125 ps bit
let tfrom = tck2 + 1e-9
let tmc = -1
meas tran tmc when vdm=0 cross=1 from=$&tfrom > /dev/null
if tmc lt 0
  let failed = 1
end
let monafter = (tmon - tmc)/ui2
let monafter = (monafter - floor(monafter))*125
let monbefore = 125 - monafter

echo
let a0 = agee[0]
let a1 = agee[1]
let a2 = agee[2]
let a3 = agee[3]
echo even demux14 lines o0 o1 o2 o3 carry the even decisions sampled $&a0 $&a1 $&a2 $&a3 ps before the ck2 rising edge that loads them
let a0 = ageo[0]
let a1 = ageo[1]
let a2 = ageo[2]
let a3 = ageo[3]
echo odd demux14 lines o0 o1 o2 o3 carry the odd decisions sampled $&a0 $&a1 $&a2 $&a3 ps before the ck2 rising edge that loads them
let gap = ageo[0] - agee[0]
if abs(gap - 62.5) lt 1
  echo word order from the oldest bit: odd o0 / even o0 / odd o1 / even o1 / odd o2 / even o2 / odd o3 / even o3
else
  if abs(gap + 62.5) lt 1
    echo word order from the oldest bit: even o0 / odd o0 / even o1 / odd o1 / even o2 / odd o2 / even o3 / odd o3
  else
    echo even and odd lines are not interleaved
    let failed = 1
  end
end
if monline ge 0 and monline le 3
  echo monitor retimer keeps the decision sampled $&agem ps before its own ck rising edge and taken on the same clock edge as even o$&monline of the same word
else
  echo monitor retimer keeps the decision sampled $&agem ps before its own ck rising edge and not taken on an edge of the even word
end
if failed eq 1
  echo a measurement failed
  quit 1
end
let x = tout[0]
echo even_out_delay_ps = $&x
let x = tout[1]
echo odd_out_delay_ps = $&x
let x = agee[0] + tout[0]
echo even_latency_oldest_ps = $&x
let x = agee[3] + tout[0]
echo even_latency_newest_ps = $&x
let x = ageo[0] + tout[1]
echo odd_latency_oldest_ps = $&x
let x = ageo[3] + tout[1]
echo odd_latency_newest_ps = $&x
echo bits_per_line = $&nwords
let x = besterr[0]
echo even_errors = $&x
let x = besterr[1]
echo odd_errors = $&x
let x = besterr[2]
echo mon_errors = $&x
let x = besterr[0] + besterr[1] + besterr[2]
echo bit_errors = $&x
let x = margins[0]
echo even_margin_early_ps = $&x
let x = margins[1]
echo even_margin_late_ps = $&x
let x = margins[2]
echo odd_margin_early_ps = $&x
let x = margins[3]
echo odd_margin_late_ps = $&x
let x = stage2[0]
echo even_stage2_margin_ps = $&x
let x = stage2[1]
echo odd_stage2_margin_ps = $&x
echo mon_sample_after_change_ps = $&monafter
echo mon_sample_before_change_ps = $&monbefore
let x = 1e3*idiv1
echo icc_div1_ma = $&x
let x = 1e3*idiv2
echo icc_div2_ma = $&x
let x = 1e3*idem
echo icc_demux_even_ma = $&x
let x = 1e3*idom
echo icc_demux_odd_ma = $&x
let x = 1e3*imon
echo icc_mon_ma = $&x
let x = 1e3*(idiv1 + idiv2 + idem + idom + imon)
echo icc_ma = $&x
let x = -1e3*iddall
echo idd_ma = $&x

echo running the 10 GHz divider check
alterparam fck=10g
reset
save ck8p ck8n i1p i1n q1p q1n
tran 1p 4n
linearize
* i must alternate before every ck rising edge and q before every falling edge
let vi = v(i1p) - v(i1n)
let vq = v(q1p) - v(q1n)
let good = 0
let k = 12
while k lt 40
  let ix = floor((10e-12 + k*100e-12 - 5e-12)/1e-12 + 0.5)
  let iy = floor((10e-12 + k*100e-12 + 45e-12)/1e-12 + 0.5)
  let si = vi[ix] gt 0
  let sq = vq[iy] gt 0
  if k gt 12
    if abs(vi[ix]) gt 0.1 and abs(vq[iy]) gt 0.1 and si ne lasti and sq ne lastq
      let good = good + 1
    end
  end
  let lasti = si
  let lastq = sq
  let k = k + 1
end
let toggle = good eq 27
echo div_toggle_10g = $&toggle
.endc

.end
