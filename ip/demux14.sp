* 1:4 demultiplexer
.subckt demux14 dp dn ck4p ck4n ck2p ck2n o0p o0n o1p o1n o2p o2n o3p o3n vbn vcc vss

* delay the data
* The ck4 edges arrive about 105 ps after the sampling edge, past the 40 to 100 ps window
* in which the select mux output is right, so the data is delayed by about 35 ps to put
* the capture near the middle of the window.
xrdl1p vcc d1p vss rppd w=1u l=10.56u ; 270 mV at 0.1 mA
xrdl1n vcc d1n vss rppd w=1u l=10.56u
xqdl1p d1n dp dl1e vss npn13G2 Nx=1
xqdl1n d1p dn dl1e vss npn13G2 Nx=1
xmdl1 dl1e vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ; slow on purpose, about 20 ps

xrdl2p vcc d2p vss rppd w=1u l=5.14u ; 270 mV at 0.2 mA
xrdl2n vcc d2n vss rppd w=1u l=5.14u
xqdl2p d2n d1p dl2e vss npn13G2 Nx=1
xqdl2n d2p d1n dl2e vss npn13G2 Nx=1
xmdl2 dl2e vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 ; about 16 ps into both capture latches

* capture on ck4 rising
xramp vcc amp vss rppd w=1u l=2.44u ; 270 mV at 0.4 mA
xramn vcc amn vss rppd w=1u l=2.44u
xqamtp amn d2p amt vss npn13G2 Nx=1 ; smallest emitter, lowest load at these currents
xqamtn amp d2n amt vss npn13G2 Nx=1
xqamhp amn amp amh vss npn13G2 Nx=1
xqamhn amp amn amh vss npn13G2 Nx=1
xqamct amt ck4n ame vss npn13G2 Nx=1
xqamch amh ck4p ame vss npn13G2 Nx=1
xmam ame vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=4 ; 0.4 mA to follow 125 ps bits

* pass a on ck4 high
xrasp vcc ap vss rppd w=1u l=3.34u ; 270 mV at 0.3 mA
xrasn vcc an vss rppd w=1u l=3.34u
xqastp an amp ast vss npn13G2 Nx=1
xqastn ap amn ast vss npn13G2 Nx=1
xqashp an ap ash vss npn13G2 Nx=1
xqashn ap an ash vss npn13G2 Nx=1
xqasct ast ck4p ase vss npn13G2 Nx=1
xqasch ash ck4n ase vss npn13G2 Nx=1
xmas ase vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3 ; 0.3 mA, 125 ps to pass each bit on

* capture on ck4 falling
xrbmp vcc bmp vss rppd w=1u l=2.44u ; 270 mV at 0.4 mA
xrbmn vcc bmn vss rppd w=1u l=2.44u
xqbmtp bmn d2p bmt vss npn13G2 Nx=1
xqbmtn bmp d2n bmt vss npn13G2 Nx=1
xqbmhp bmn bmp bmh vss npn13G2 Nx=1
xqbmhn bmp bmn bmh vss npn13G2 Nx=1
xqbmct bmt ck4p bme vss npn13G2 Nx=1
xqbmch bmh ck4n bme vss npn13G2 Nx=1
xmbm bme vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=4 ; 0.4 mA to follow 125 ps bits

* pass b on ck4 low
xrbsp vcc bsp vss rppd w=1u l=3.34u ; 270 mV at 0.3 mA
xrbsn vcc bsn vss rppd w=1u l=3.34u
xqbstp bsn bmp bst vss npn13G2 Nx=1
xqbstn bsp bmn bst vss npn13G2 Nx=1
xqbshp bsn bsp bsh vss npn13G2 Nx=1
xqbshn bsp bsn bsh vss npn13G2 Nx=1
xqbsct bst ck4n bse vss npn13G2 Nx=1
xqbsch bsh ck4p bse vss npn13G2 Nx=1
xmbs bse vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3 ; 0.3 mA, 125 ps to pass each bit on

* Realign b so that a and b change together after ck4 rising. Without it the odd
* stream would change b right at the ck2 edges.
xrbrp vcc bp vss rppd w=1u l=3.34u ; 270 mV at 0.3 mA
xrbrn vcc bn vss rppd w=1u l=3.34u
xqbrtp bn bsp brt vss npn13G2 Nx=1
xqbrtn bp bsn brt vss npn13G2 Nx=1
xqbrhp bn bp brh vss npn13G2 Nx=1
xqbrhn bp bn brh vss npn13G2 Nx=1
xqbrct brt ck4p bre vss npn13G2 Nx=1
xqbrch brh ck4n bre vss npn13G2 Nx=1
xmbr bre vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3 ; 0.3 mA, 125 ps to pass each bit on

* capture a on ck2 rising
xrarmp vcc armp vss rppd w=1u l=5.14u ; 270 mV at 0.2 mA
xrarmn vcc armn vss rppd w=1u l=5.14u
xqarmtp armn ap armt vss npn13G2 Nx=1
xqarmtn armp an armt vss npn13G2 Nx=1
xqarmhp armn armp armh vss npn13G2 Nx=1
xqarmhn armp armn armh vss npn13G2 Nx=1
xqarmct armt ck2n arme vss npn13G2 Nx=1
xqarmch armh ck2p arme vss npn13G2 Nx=1
xmarm arme vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 ; 0.2 mA is enough at 2 GHz

* drive o3
xrarsp vcc o3p vss rppd w=1u l=3.34u ; 270 mV at 0.3 mA
xrarsn vcc o3n vss rppd w=1u l=3.34u
xqarstp o3n armp arst vss npn13G2 Nx=1
xqarstn o3p armn arst vss npn13G2 Nx=1
xqarshp o3n o3p arsh vss npn13G2 Nx=1
xqarshn o3p o3n arsh vss npn13G2 Nx=1
xqarsct arst ck2p arse vss npn13G2 Nx=1
xqarsch arsh ck2n arse vss npn13G2 Nx=1
xmars arse vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3 ; 0.3 mA into the 40 fF line

* capture b on ck2 rising
xrbrmp vcc brmp vss rppd w=1u l=5.14u ; 270 mV at 0.2 mA
xrbrmn vcc brmn vss rppd w=1u l=5.14u
xqbrmtp brmn bp brmt vss npn13G2 Nx=1
xqbrmtn brmp bn brmt vss npn13G2 Nx=1
xqbrmhp brmn brmp brmh vss npn13G2 Nx=1
xqbrmhn brmp brmn brmh vss npn13G2 Nx=1
xqbrmct brmt ck2n brme vss npn13G2 Nx=1
xqbrmch brmh ck2p brme vss npn13G2 Nx=1
xmbrm brme vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 ; 0.2 mA is enough at 2 GHz

* drive o2
xrbrsp vcc o2p vss rppd w=1u l=3.34u ; 270 mV at 0.3 mA
xrbrsn vcc o2n vss rppd w=1u l=3.34u
xqbrstp o2n brmp brst vss npn13G2 Nx=1
xqbrstn o2p brmn brst vss npn13G2 Nx=1
xqbrshp o2n o2p brsh vss npn13G2 Nx=1
xqbrshn o2p o2n brsh vss npn13G2 Nx=1
xqbrsct brst ck2p brse vss npn13G2 Nx=1
xqbrsch brsh ck2n brse vss npn13G2 Nx=1
xmbrs brse vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3 ; 0.3 mA into the 40 fF line

* capture a on ck2 falling
xraflp vcc aflp vss rppd w=1u l=5.14u ; 270 mV at 0.2 mA
xrafln vcc afln vss rppd w=1u l=5.14u
xqafltp afln ap aflt vss npn13G2 Nx=1
xqafltn aflp an aflt vss npn13G2 Nx=1
xqaflhp afln aflp aflh vss npn13G2 Nx=1
xqaflhn aflp afln aflh vss npn13G2 Nx=1
xqaflct aflt ck2p afle vss npn13G2 Nx=1
xqaflch aflh ck2n afle vss npn13G2 Nx=1
xmafl afle vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 ; 0.2 mA is enough at 2 GHz

* hold a over ck2 high
xrafmp vcc afmp vss rppd w=1u l=5.14u ; 270 mV at 0.2 mA
xrafmn vcc afmn vss rppd w=1u l=5.14u
xqafmtp afmn aflp afmt vss npn13G2 Nx=1
xqafmtn afmp afln afmt vss npn13G2 Nx=1
xqafmhp afmn afmp afmh vss npn13G2 Nx=1
xqafmhn afmp afmn afmh vss npn13G2 Nx=1
xqafmct afmt ck2n afme vss npn13G2 Nx=1
xqafmch afmh ck2p afme vss npn13G2 Nx=1
xmafm afme vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 ; 0.2 mA is enough at 2 GHz

* drive o1
xrafsp vcc o1p vss rppd w=1u l=3.34u ; 270 mV at 0.3 mA
xrafsn vcc o1n vss rppd w=1u l=3.34u
xqafstp o1n afmp afst vss npn13G2 Nx=1
xqafstn o1p afmn afst vss npn13G2 Nx=1
xqafshp o1n o1p afsh vss npn13G2 Nx=1
xqafshn o1p o1n afsh vss npn13G2 Nx=1
xqafsct afst ck2p afse vss npn13G2 Nx=1
xqafsch afsh ck2n afse vss npn13G2 Nx=1
xmafs afse vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3 ; 0.3 mA into the 40 fF line

* capture b on ck2 falling
xrbflp vcc bflp vss rppd w=1u l=5.14u ; 270 mV at 0.2 mA
xrbfln vcc bfln vss rppd w=1u l=5.14u
xqbfltp bfln bp bflt vss npn13G2 Nx=1
xqbfltn bflp bn bflt vss npn13G2 Nx=1
xqbflhp bfln bflp bflh vss npn13G2 Nx=1
xqbflhn bflp bfln bflh vss npn13G2 Nx=1
xqbflct bflt ck2p bfle vss npn13G2 Nx=1
xqbflch bflh ck2n bfle vss npn13G2 Nx=1
xmbfl bfle vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 ; 0.2 mA is enough at 2 GHz

* hold b over ck2 high
xrbfmp vcc bfmp vss rppd w=1u l=5.14u ; 270 mV at 0.2 mA
xrbfmn vcc bfmn vss rppd w=1u l=5.14u
xqbfmtp bfmn bflp bfmt vss npn13G2 Nx=1
xqbfmtn bfmp bfln bfmt vss npn13G2 Nx=1
xqbfmhp bfmn bfmp bfmh vss npn13G2 Nx=1
xqbfmhn bfmp bfmn bfmh vss npn13G2 Nx=1
xqbfmct bfmt ck2n bfme vss npn13G2 Nx=1
xqbfmch bfmh ck2p bfme vss npn13G2 Nx=1
xmbfm bfme vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 ; 0.2 mA is enough at 2 GHz

* drive o0
xrbfsp vcc o0p vss rppd w=1u l=3.34u ; 270 mV at 0.3 mA
xrbfsn vcc o0n vss rppd w=1u l=3.34u
xqbfstp o0n bfmp bfst vss npn13G2 Nx=1
xqbfstn o0p bfmn bfst vss npn13G2 Nx=1
xqbfshp o0n o0p bfsh vss npn13G2 Nx=1
xqbfshn o0p o0n bfsh vss npn13G2 Nx=1
xqbfsct bfst ck2p bfse vss npn13G2 Nx=1
xqbfsch bfsh ck2n bfse vss npn13G2 Nx=1
xmbfs bfse vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3 ; 0.3 mA into the 40 fF line

* wire loads
cw_dp dp vss 3f ; 30 um input spine
cw_dn dn vss 3f ; 30 um input spine
cw_ck4p ck4p vss 5f ; 50 um clock spine
cw_ck4n ck4n vss 5f ; 50 um clock spine
cw_ck2p ck2p vss 10f ; 100 um clock spine
cw_ck2n ck2n vss 10f ; 100 um clock spine
cw_d1p d1p vss 2f ; 20 um
cw_d1n d1n vss 2f ; 20 um
cw_d2p d2p vss 3f ; 30 um to both capture latches
cw_d2n d2n vss 3f ; 30 um to both capture latches
cw_amp amp vss 2f ; 20 um
cw_amn amn vss 2f ; 20 um
cw_bmp bmp vss 2f ; 20 um
cw_bmn bmn vss 2f ; 20 um
cw_bsp bsp vss 2f ; 20 um
cw_bsn bsn vss 2f ; 20 um
cw_ap ap vss 4f ; 40 um to two latches
cw_an an vss 4f ; 40 um to two latches
cw_bp bp vss 4f ; 40 um to two latches
cw_bn bn vss 4f ; 40 um to two latches
cw_armp armp vss 2f ; 20 um
cw_armn armn vss 2f ; 20 um
cw_brmp brmp vss 2f ; 20 um
cw_brmn brmn vss 2f ; 20 um
cw_aflp aflp vss 2f ; 20 um
cw_afln afln vss 2f ; 20 um
cw_afmp afmp vss 2f ; 20 um
cw_afmn afmn vss 2f ; 20 um
cw_bflp bflp vss 2f ; 20 um
cw_bfln bfln vss 2f ; 20 um
cw_bfmp bfmp vss 2f ; 20 um
cw_bfmn bfmn vss 2f ; 20 um
cw_o0p o0p vss 30f ; 300 um to the cml2cmos
cw_o0n o0n vss 30f ; 300 um to the cml2cmos
cw_o1p o1p vss 30f ; 300 um to the cml2cmos
cw_o1n o1n vss 30f ; 300 um to the cml2cmos
cw_o2p o2p vss 30f ; 300 um to the cml2cmos
cw_o2n o2n vss 30f ; 300 um to the cml2cmos
cw_o3p o3p vss 30f ; 300 um to the cml2cmos
cw_o3n o3n vss 30f ; 300 um to the cml2cmos

.ends demux14
