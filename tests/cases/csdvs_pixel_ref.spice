*------------------------------------------------------------------------------
* csdvs_pixel_ref.spice  Reference netlist of the csdvs pixel
*------------------------------------------------------------------------------
* Devices and sizes of analysis/sizes.tcl. The photodiode is the kit's
* dantenna, as gal_photodiode draws it.
.subckt csdvs_pixel vdd vss pd on off rst vb_pr vb_sf1 vb_sf2 vb_dn vb_on vb_off vb_refr vs r_e r_n
xpd vss pd dantenna w=4u l=4u
xcpr pd vpr cap_cmim w=2.2u l=2.2u m=2
xmfb vdd vpr pd vss sg13_lv_nmos w=1u l=2u
xmn vpr pd vss vss sg13_hv_nmos w=1u l=2u
xmpr vpr vb_pr vdd vdd sg13_lv_pmos w=0.5u l=4u
xmsf1 vdd vpr vpp vss sg13_lv_nmos w=1u l=2u
xmb1 vpp vb_sf1 vss vss sg13_hv_nmos w=1u l=4u
xminv vpm vpp vss vss sg13_hv_nmos w=1u l=8u
xmd vpm vpm vdd vdd sg13_hv_pmos w=1u l=1u
xmsf2 vdd vpm vs vss sg13_lv_nmos w=1u l=2u
xmb2 vs vb_sf2 vss vss sg13_hv_nmos w=1u l=4u
xre1 vs ne vss rhigh w=0.5u l=34.14u
xre2 ne r_e vss rhigh w=0.5u l=34.14u
xrn1 vs nn vss rhigh w=0.5u l=34.14u
xrn2 nn r_n vss rhigh w=0.5u l=34.14u
xc1 vpp fl cap_cmim w=2.2u l=2.2u m=60
xch vs fl cap_cmim w=2.2u l=2.2u m=58
xc2 vout fl cap_cmim w=2.2u l=2.2u m=3
xmdp vout fl vdd vdd sg13_hv_pmos w=1.5u l=1.5u
xmdn vout vb_dn vss vss sg13_hv_nmos w=1u l=4u
xmr vout rstb fl vout sg13_hv_pmos w=0.3u l=0.6u
xmx fl rstd fl vout sg13_hv_pmos w=0.3u l=0.45u
xmonp con vout vdd vdd sg13_hv_pmos w=1.5u l=1.5u
xmonn con vb_on vss vss sg13_hv_nmos w=1u l=4u
xmoffp coff vout vdd vdd sg13_hv_pmos w=1.5u l=1.5u m=4
xmoffn coff vb_off vss vss sg13_hv_nmos w=1u l=4u
* event requests
xi1p onb con vdd vdd sg13_hv_pmos w=0.3u l=0.5u
xi1n onb con vss vss sg13_hv_nmos w=0.3u l=0.5u
xi2p onr onb vdd vdd sg13_hv_pmos w=0.3u l=0.5u
xi2n onr onb vss vss sg13_hv_nmos w=0.3u l=0.5u
xi3p offr coff vdd vdd sg13_hv_pmos w=0.3u l=0.5u
xi3n offr coff vss vss sg13_hv_nmos w=0.3u l=0.5u
* clear: a bias-current pull-up, high once rstb, onr and offr are all low, squared by two inverters
xmclr clr_slow vb_refr vdd vdd sg13_hv_pmos w=0.3u l=2u
xc1n clr_slow rstb vss vss sg13_hv_nmos w=0.3u l=0.5u
xc2n clr_slow onr vss vss sg13_hv_nmos w=0.3u l=0.5u
xc3n clr_slow offr vss vss sg13_hv_nmos w=0.3u l=0.5u
xi7p clrb clr_slow vdd vdd sg13_hv_pmos w=0.3u l=0.5u
xi7n clrb clr_slow vss vss sg13_hv_nmos w=0.3u l=0.5u
xi8p clr clrb vdd vdd sg13_hv_pmos w=0.3u l=0.5u
xi8n clr clrb vss vss sg13_hv_nmos w=0.3u l=0.5u
* ON latch: weak cross-coupled inverters, set by onr on onl, cleared by clr on onq, buffered to on
xlatp1 onq onl vdd vdd sg13_hv_pmos w=0.3u l=2u
xl1n onq onl vss vss sg13_hv_nmos w=0.3u l=0.5u
xlatp2 onl onq vdd vdd sg13_hv_pmos w=0.3u l=2u
xl2n onl onq vss vss sg13_hv_nmos w=0.3u l=0.5u
xset1 onl onr vss vss sg13_hv_nmos w=0.6u l=0.5u
xset2 onq clr vss vss sg13_hv_nmos w=0.6u l=0.5u
xq1p onqb onq vdd vdd sg13_hv_pmos w=0.3u l=0.5u
xq1n onqb onq vss vss sg13_hv_nmos w=0.3u l=0.5u
xq2p on onqb vdd vdd sg13_hv_pmos w=0.3u l=0.5u
xq2n on onqb vss vss sg13_hv_nmos w=0.3u l=0.5u
* OFF latch
xlatp3 offq offl vdd vdd sg13_hv_pmos w=0.3u l=2u
xl3n offq offl vss vss sg13_hv_nmos w=0.3u l=0.5u
xlatp4 offl offq vdd vdd sg13_hv_pmos w=0.3u l=2u
xl4n offl offq vss vss sg13_hv_nmos w=0.3u l=0.5u
xset3 offl offr vss vss sg13_hv_nmos w=0.6u l=0.5u
xset4 offq clr vss vss sg13_hv_nmos w=0.6u l=0.5u
xq3p offqb offq vdd vdd sg13_hv_pmos w=0.3u l=0.5u
xq3n offqb offq vss vss sg13_hv_nmos w=0.3u l=0.5u
xq4p off offqb vdd vdd sg13_hv_pmos w=0.3u l=0.5u
xq4n off offqb vss vss sg13_hv_nmos w=0.3u l=0.5u
* reset node: pulled down by a latched event or rst, recharged by the refractory source
xmpd1 rn on vss vss sg13_hv_nmos w=0.3u l=0.5u
xmpd2 rn off vss vss sg13_hv_nmos w=0.3u l=0.5u
xmpd3 rn rst vss vss sg13_hv_nmos w=0.3u l=0.5u
xmrefr rn vb_refr vdd vdd sg13_hv_pmos w=0.3u l=2u
* reset drive: rstb low resets, rstd its complement for the dummy
xi4p rnb rn vdd vdd sg13_hv_pmos w=0.3u l=0.5u
xi4n rnb rn vss vss sg13_hv_nmos w=0.3u l=0.5u
xi5p rstb rnb vdd vdd sg13_hv_pmos w=0.3u l=0.5u
xi5n rstb rnb vss vss sg13_hv_nmos w=0.3u l=0.5u
xi6p rstd rstb vdd vdd sg13_hv_pmos w=0.3u l=0.5u
xi6n rstd rstb vss vss sg13_hv_nmos w=0.3u l=0.5u
.ends
