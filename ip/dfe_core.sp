* dfe_core
.subckt dfe_core dp dn ckp ckn sp sn yp yn ap an bp bn sum_ap sum_an sum_bp sum_bn force_a force_b vbn vcc vss

* sampler a, passed after a one

* load the preamplifier
xrpp_a vcc a_pp vss rppd w=2u l=2.66u ; 380 ohm, full tail plus full tap DAC stays under 0.3 V
xrpn_a vcc a_pn vss rppd w=2u l=2.66u

* compare the data with the threshold
xqap_a a_pn dp a_emit_p vss npn13G2 Nx=1
xqan_a a_pp dn a_emit_n vss npn13G2 Nx=1
xrep_a a_emit_p a_tail_a vss rppd w=1u l=2.983u ; sets the 2 mV LSB of the DAC
xren_a a_emit_n a_tail_a vss rppd w=1u l=2.983u
xmta_a a_tail_a vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 ; 0.5 mA, keeps the full tap and trim DAC current under 0.7 of the tail

* isolate the DAC from the preamplifier outputs
xmcp_a a_pp vcc sum_ap vss sg13_hv_nmos w=2.0u l=0.45u ng=1 ; gate at vcc hides the DAC drains
xmcn_a a_pn vcc sum_an vss sg13_hv_nmos w=2.0u l=0.45u ng=1

* load the master
xrmp_a vcc a_mp vss rppd w=2u l=2.816u ; 400 ohm, 200 mV swing
xrmn_a vcc a_mn vss rppd w=2u l=2.816u

* track the preamplifier while ckn is high
xqmp_a a_mn a_pp a_track_m vss npn13G2 Nx=1
xqmn_a a_mp a_pn a_track_m vss npn13G2 Nx=1
xqyp_a a_mp a_pp a_pp vss npn13G2 Nx=1 ; collector-base junction only, cancels the master kickback
xqyn_a a_mn a_pn a_pn vss npn13G2 Nx=1

* hold the master while ckp is high
xqlp_a a_mn a_mp a_latch_m vss npn13G2 Nx=1
xqln_a a_mp a_mn a_latch_m vss npn13G2 Nx=1

* steer the master tail
xqtm_a a_track_m ckn a_tail_m vss npn13G2 Nx=1
xqhm_a a_latch_m ckp a_tail_m vss npn13G2 Nx=1
xmtm_a a_tail_m vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 ; 0.5 mA

* load the slave
xrsp_a vcc ap vss rppd w=2u l=1.62u ; 245 ohm, under 0.3 V swing at the slow corner where rppd is 9% high
xrsn_a vcc an vss rppd w=2u l=1.62u

* pass the master while ckp is high
xqsp_a an a_mp a_pass_s vss npn13G2 Nx=1
xqsn_a ap a_mn a_pass_s vss npn13G2 Nx=1
xcxp_a ap a_mp cap_cmim w=1.2u l=1.2u ; 2.35 fF, cancels the pass pair's kickback so the last decision does not tilt the master
xcxn_a an a_mn cap_cmim w=1.2u l=1.2u

* hold the slave while ckn is high
xqkp_a an ap a_latch_s vss npn13G2 Nx=1
xqkn_a ap an a_latch_s vss npn13G2 Nx=1

* steer the slave tail
xqcp_a a_pass_s ckp a_tail_s vss npn13G2 Nx=1
xqcn_a a_latch_s ckn a_tail_s vss npn13G2 Nx=1
xmts_a a_tail_s vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=10 ; 1 mA

* sampler b, passed after a zero

* load the preamplifier
xrpp_b vcc b_pp vss rppd w=2u l=2.66u
xrpn_b vcc b_pn vss rppd w=2u l=2.66u

* compare the data with the threshold
xqap_b b_pn dp b_emit_p vss npn13G2 Nx=1
xqan_b b_pp dn b_emit_n vss npn13G2 Nx=1
xrep_b b_emit_p b_tail_a vss rppd w=1u l=2.983u
xren_b b_emit_n b_tail_a vss rppd w=1u l=2.983u
xmta_b b_tail_a vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5

* isolate the DAC from the preamplifier outputs
xmcp_b b_pp vcc sum_bp vss sg13_hv_nmos w=2.0u l=0.45u ng=1
xmcn_b b_pn vcc sum_bn vss sg13_hv_nmos w=2.0u l=0.45u ng=1

* load the master
xrmp_b vcc b_mp vss rppd w=2u l=2.816u
xrmn_b vcc b_mn vss rppd w=2u l=2.816u

* track the preamplifier while ckn is high
xqmp_b b_mn b_pp b_track_m vss npn13G2 Nx=1
xqmn_b b_mp b_pn b_track_m vss npn13G2 Nx=1
xqyp_b b_mp b_pp b_pp vss npn13G2 Nx=1
xqyn_b b_mn b_pn b_pn vss npn13G2 Nx=1

* hold the master while ckp is high
xqlp_b b_mn b_mp b_latch_m vss npn13G2 Nx=1
xqln_b b_mp b_mn b_latch_m vss npn13G2 Nx=1

* steer the master tail
xqtm_b b_track_m ckn b_tail_m vss npn13G2 Nx=1
xqhm_b b_latch_m ckp b_tail_m vss npn13G2 Nx=1
xmtm_b b_tail_m vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5

* load the slave
xrsp_b vcc bp vss rppd w=2u l=1.62u
xrsn_b vcc bn vss rppd w=2u l=1.62u

* pass the master while ckp is high
xqsp_b bn b_mp b_pass_s vss npn13G2 Nx=1
xqsn_b bp b_mn b_pass_s vss npn13G2 Nx=1
xcxp_b bp b_mp cap_cmim w=1.2u l=1.2u
xcxn_b bn b_mn cap_cmim w=1.2u l=1.2u

* hold the slave while ckn is high
xqkp_b bn bp b_latch_s vss npn13G2 Nx=1
xqkn_b bp bn b_latch_s vss npn13G2 Nx=1

* steer the slave tail
xqcp_b b_pass_s ckp b_tail_s vss npn13G2 Nx=1
xqcn_b b_latch_s ckn b_tail_s vss npn13G2 Nx=1
xmts_b b_tail_s vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=10

* select mux

* load the output
xryp vcc yp vss rppd w=2u l=1.736u ; 260 ohm, 0.3 V swing at the slow corner where rppd is 9% high
xryn vcc yn vss rppd w=2u l=1.736u

* pass a or b
xqap yn ap pass_a vss npn13G2 Nx=1
xqan yp an pass_a vss npn13G2 Nx=1
xqbp yn bp pass_b vss npn13G2 Nx=1
xqbn yp bn pass_b vss npn13G2 Nx=1

* shift the select down one VBE
xqfp vcc sp follow_p vss npn13G2 Nx=1
xqfn vcc sn follow_n vss npn13G2 Nx=1
xmfp follow_p vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 ; 0.2 mA
xmfn follow_n vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2

* steer the tail to a or b
xqsa pass_a follow_p tail vss npn13G2 Nx=1
xqsb pass_b follow_n tail vss npn13G2 Nx=1
xmt tail vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=10 ; 1 mA

* override the select
xqoa pass_a force_a tail vss npn13G2 Nx=2 ; two emitters halve the drop at 1 mA, so the live pair keeps under 1% of the tail
xqob pass_b force_b tail vss npn13G2 Nx=2

.ends dfe_core
