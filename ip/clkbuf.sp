* clkbuf
.subckt clkbuf inp inn ckap ckan ckbp ckbn ckcp ckcn vbn vcc vss

* limit the interpolator output
xt1 tail_lim vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=4 ; 0.4 mA, 200 mV keeps the next pair out of saturation
xq1 lim_n inp tail_lim vss npn13G2 Nx=1 ; small input load on the interpolator
xq2 lim_p inn tail_lim vss npn13G2 Nx=1 ; small input load on the interpolator
xr1p vcc lim_p vss rppd w=1u l=1.67u ; 500 ohm
xr1n vcc lim_n vss rppd w=1u l=1.67u ; 500 ohm
cw_lim_p lim_p vss 2f ; 10 um
cw_lim_n lim_n vss 2f ; 10 um

* drive the followers
xt2 tail_drv vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=12 ; 1.2 mA for eight follower bases
xq3 drv_n lim_p tail_drv vss npn13G2 Nx=1 ; near peak fT at 1.2 mA
xq4 drv_p lim_n tail_drv vss npn13G2 Nx=1 ; near peak fT at 1.2 mA
xr2p vcc drv_p vss rppd w=2u l=0.74u ; 130 ohm, the steered pull-down widens 160 mV here to 300 mV at the outputs
xr2n vcc drv_n vss rppd w=2u l=0.74u ; 130 ohm, the steered pull-down widens 160 mV here to 300 mV at the outputs
cw_drv_p drv_p vss 3f ; 30 um across the followers
cw_drv_n drv_n vss 3f ; 30 um across the followers

* The output followers get most of their current from a steered pull-down
* pair. The pilot followers switch it to the falling side at the start of the
* edge, so the rising side keeps only its small standing current.
xfpp vcc drv_p pilot_p vss npn13G2 Nx=1 ; drives three pull-down pairs
xfpn vcc drv_n pilot_n vss npn13G2 Nx=1 ; drives three pull-down pairs
xspp pilot_p vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3 ; 0.3 mA
xspn pilot_n vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3 ; 0.3 mA
cw_pilot_p pilot_p vss 5f ; 50 um to the three pairs
cw_pilot_n pilot_n vss 5f ; 50 um to the three pairs

* follow to output a
xfap vcc drv_p ckap vss npn13G2 Nx=2 ; sources the rising edge into three samplers
xfan vcc drv_n ckan vss npn13G2 Nx=2 ; sources the rising edge into three samplers
xsap ckap vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ; 0.1 mA standing current
xsan ckan vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ; 0.1 mA standing current
xdap ckap pilot_n pull_a vss npn13G2 Nx=1 ; pulls the falling side
xdan ckan pilot_p pull_a vss npn13G2 Nx=1 ; pulls the falling side
xdat pull_a vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=18 ; 1.8 mA, 20 % to 80 % in 20 ps into three samplers
cw_ckap ckap vss 20f ; 200 um route
cw_ckan ckan vss 20f ; 200 um route

* follow to output b
xfbp vcc drv_p ckbp vss npn13G2 Nx=1 ; sources the rising edge into two samplers
xfbn vcc drv_n ckbn vss npn13G2 Nx=1 ; sources the rising edge into two samplers
xsbp ckbp vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ; 0.1 mA standing current
xsbn ckbn vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ; 0.1 mA standing current
xdbp ckbp pilot_n pull_b vss npn13G2 Nx=1 ; pulls the falling side
xdbn ckbn pilot_p pull_b vss npn13G2 Nx=1 ; pulls the falling side
xdbt pull_b vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=12 ; 1.2 mA, 20 % to 80 % in 20 ps into two samplers
cw_ckbp ckbp vss 20f ; 200 um route
cw_ckbn ckbn vss 20f ; 200 um route

* follow to output c
xfcp vcc drv_p ckcp vss npn13G2 Nx=1 ; sources the rising edge into the divider
xfcn vcc drv_n ckcn vss npn13G2 Nx=1 ; sources the rising edge into the divider
xscp ckcp vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ; 0.1 mA standing current
xscn ckcn vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ; 0.1 mA standing current
xdcp ckcp pilot_n pull_c vss npn13G2 Nx=1 ; pulls the falling side
xdcn ckcn pilot_p pull_c vss npn13G2 Nx=1 ; pulls the falling side
xdct pull_c vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=8 ; 0.8 mA, 20 % to 80 % in 20 ps into the divider
cw_ckcp ckcp vss 20f ; 200 um route
cw_ckcn ckcn vss 20f ; 200 um route
.ends clkbuf
