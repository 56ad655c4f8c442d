* rx_term
.subckt rx_term padp padn vtt vcc vss

* terminate each pad to vtt
* The wide, short body leaves about a fifth of the value in the contacts, which do not move with the sheet corner.
xrtp padp vtt vss rppd w=6.6u l=1u ; 50 ohm, 100 ohm differential
xrtn padn vtt vss rppd w=6.6u l=1u ; 50 ohm, 100 ohm differential

* set vtt from vcc
xrtop vcc vtt vss rppd w=1u l=19.35u ; 5.1 kohm, 0.16 mA in the divider
xrbot vtt vss vss rppd w=1u l=41.3u ; 10.8 kohm, vtt = 0.68 vcc
xcvtt vtt vss cap_cmim w=70u l=70u ; 7.4 pF, common-mode return at 8 GHz
cw_vtt vtt vss 10f ; 100 um to both terminations

* clamp the pads
xesdpu vcc padp vss diodevdd_2kv ; pad to vcc
xesdpd vcc padp vss diodevss_2kv ; vss to pad
xesdnu vcc padn vss diodevdd_2kv ; pad to vcc
xesdnd vcc padn vss diodevss_2kv ; vss to pad
.ends rx_term
