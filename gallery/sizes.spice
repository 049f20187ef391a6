*------------------------------------------------------------------------------
* sizes.spice  LVS references of the size cells
*------------------------------------------------------------------------------
* Dummies are left out, because signoff drops shorted dummies before it compares.

* lv nMOS
.subckt size_lv_nmos_lmin_d0 DA DB GA GB S B
XA DA GA S B sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XB DB GB S B sg13_lv_nmos w=1u l=0.13u ng=1 m=2
.ends
.subckt size_lv_nmos_lmin_d1 DA DB GA GB S B
XA DA GA S B sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XB DB GB S B sg13_lv_nmos w=1u l=0.13u ng=1 m=2
.ends
.subckt size_lv_nmos_lmin_d2 DA DB GA GB S B
XA DA GA S B sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XB DB GB S B sg13_lv_nmos w=1u l=0.13u ng=1 m=2
.ends
.subckt size_lv_nmos_wmin_d0 D0 D1 S B
XR D0 D0 S B sg13_lv_nmos w=0.15u l=1u ng=1 m=2
XO D1 D0 S B sg13_lv_nmos w=0.15u l=1u ng=1 m=4
.ends
.subckt size_lv_nmos_wmin_d1 D0 D1 S B
XR D0 D0 S B sg13_lv_nmos w=0.15u l=1u ng=1 m=2
XO D1 D0 S B sg13_lv_nmos w=0.15u l=1u ng=1 m=4
.ends
.subckt size_lv_nmos_wmin_d2 D0 D1 S B
XR D0 D0 S B sg13_lv_nmos w=0.15u l=1u ng=1 m=2
XO D1 D0 S B sg13_lv_nmos w=0.15u l=1u ng=1 m=4
.ends
.subckt size_lv_nmos_corner DA DB GA GB S B
XA DA GA S B sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
XB DB GB S B sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
.ends
.subckt size_lv_nmos_w044 DA DB GA GB S B
XA DA GA S B sg13_lv_nmos w=0.44u l=0.13u ng=1 m=2
XB DB GB S B sg13_lv_nmos w=0.44u l=0.13u ng=1 m=2
.ends
.subckt size_lv_nmos_w043 DA DB GA GB S B
XA DA GA S B sg13_lv_nmos w=0.43u l=0.13u ng=1 m=2
XB DB GB S B sg13_lv_nmos w=0.43u l=0.13u ng=1 m=2
.ends

* lv pMOS
.subckt size_lv_pmos_lmin_d0 DA DB GA GB S B
XA DA GA S B sg13_lv_pmos w=1u l=0.13u ng=1 m=2
XB DB GB S B sg13_lv_pmos w=1u l=0.13u ng=1 m=2
.ends
.subckt size_lv_pmos_lmin_d1 DA DB GA GB S B
XA DA GA S B sg13_lv_pmos w=1u l=0.13u ng=1 m=2
XB DB GB S B sg13_lv_pmos w=1u l=0.13u ng=1 m=2
.ends
.subckt size_lv_pmos_lmin_d2 DA DB GA GB S B
XA DA GA S B sg13_lv_pmos w=1u l=0.13u ng=1 m=2
XB DB GB S B sg13_lv_pmos w=1u l=0.13u ng=1 m=2
.ends
.subckt size_lv_pmos_wmin_d0 D0 D1 S B
XR D0 D0 S B sg13_lv_pmos w=0.15u l=1u ng=1 m=2
XO D1 D0 S B sg13_lv_pmos w=0.15u l=1u ng=1 m=4
.ends
.subckt size_lv_pmos_wmin_d1 D0 D1 S B
XR D0 D0 S B sg13_lv_pmos w=0.15u l=1u ng=1 m=2
XO D1 D0 S B sg13_lv_pmos w=0.15u l=1u ng=1 m=4
.ends
.subckt size_lv_pmos_wmin_d2 D0 D1 S B
XR D0 D0 S B sg13_lv_pmos w=0.15u l=1u ng=1 m=2
XO D1 D0 S B sg13_lv_pmos w=0.15u l=1u ng=1 m=4
.ends
.subckt size_lv_pmos_corner DA DB GA GB S B
XA DA GA S B sg13_lv_pmos w=0.15u l=0.13u ng=1 m=2
XB DB GB S B sg13_lv_pmos w=0.15u l=0.13u ng=1 m=2
.ends
.subckt size_lv_pmos_w044 DA DB GA GB S B
XA DA GA S B sg13_lv_pmos w=0.44u l=0.13u ng=1 m=2
XB DB GB S B sg13_lv_pmos w=0.44u l=0.13u ng=1 m=2
.ends
.subckt size_lv_pmos_w043 DA DB GA GB S B
XA DA GA S B sg13_lv_pmos w=0.43u l=0.13u ng=1 m=2
XB DB GB S B sg13_lv_pmos w=0.43u l=0.13u ng=1 m=2
.ends

* hv nMOS
.subckt size_hv_nmos_lmin_d0 DA DB GA GB S B
XA DA GA S B sg13_hv_nmos w=1u l=0.45u ng=1 m=2
XB DB GB S B sg13_hv_nmos w=1u l=0.45u ng=1 m=2
.ends
.subckt size_hv_nmos_lmin_d1 DA DB GA GB S B
XA DA GA S B sg13_hv_nmos w=1u l=0.45u ng=1 m=2
XB DB GB S B sg13_hv_nmos w=1u l=0.45u ng=1 m=2
.ends
.subckt size_hv_nmos_lmin_d2 DA DB GA GB S B
XA DA GA S B sg13_hv_nmos w=1u l=0.45u ng=1 m=2
XB DB GB S B sg13_hv_nmos w=1u l=0.45u ng=1 m=2
.ends
.subckt size_hv_nmos_wmin_d0 D0 D1 S B
XR D0 D0 S B sg13_hv_nmos w=0.3u l=1u ng=1 m=2
XO D1 D0 S B sg13_hv_nmos w=0.3u l=1u ng=1 m=4
.ends
.subckt size_hv_nmos_wmin_d1 D0 D1 S B
XR D0 D0 S B sg13_hv_nmos w=0.3u l=1u ng=1 m=2
XO D1 D0 S B sg13_hv_nmos w=0.3u l=1u ng=1 m=4
.ends
.subckt size_hv_nmos_wmin_d2 D0 D1 S B
XR D0 D0 S B sg13_hv_nmos w=0.3u l=1u ng=1 m=2
XO D1 D0 S B sg13_hv_nmos w=0.3u l=1u ng=1 m=4
.ends
.subckt size_hv_nmos_corner DA DB GA GB S B
XA DA GA S B sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2
XB DB GB S B sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2
.ends
.subckt size_hv_nmos_w044 DA DB GA GB S B
XA DA GA S B sg13_hv_nmos w=0.44u l=0.45u ng=1 m=2
XB DB GB S B sg13_hv_nmos w=0.44u l=0.45u ng=1 m=2
.ends
.subckt size_hv_nmos_w043 DA DB GA GB S B
XA DA GA S B sg13_hv_nmos w=0.43u l=0.45u ng=1 m=2
XB DB GB S B sg13_hv_nmos w=0.43u l=0.45u ng=1 m=2
.ends

* hv pMOS
.subckt size_hv_pmos_lmin_d0 DA DB GA GB S B
XA DA GA S B sg13_hv_pmos w=1u l=0.4u ng=1 m=2
XB DB GB S B sg13_hv_pmos w=1u l=0.4u ng=1 m=2
.ends
.subckt size_hv_pmos_lmin_d1 DA DB GA GB S B
XA DA GA S B sg13_hv_pmos w=1u l=0.4u ng=1 m=2
XB DB GB S B sg13_hv_pmos w=1u l=0.4u ng=1 m=2
.ends
.subckt size_hv_pmos_lmin_d2 DA DB GA GB S B
XA DA GA S B sg13_hv_pmos w=1u l=0.4u ng=1 m=2
XB DB GB S B sg13_hv_pmos w=1u l=0.4u ng=1 m=2
.ends
.subckt size_hv_pmos_wmin_d0 D0 D1 S B
XR D0 D0 S B sg13_hv_pmos w=0.3u l=1u ng=1 m=2
XO D1 D0 S B sg13_hv_pmos w=0.3u l=1u ng=1 m=4
.ends
.subckt size_hv_pmos_wmin_d1 D0 D1 S B
XR D0 D0 S B sg13_hv_pmos w=0.3u l=1u ng=1 m=2
XO D1 D0 S B sg13_hv_pmos w=0.3u l=1u ng=1 m=4
.ends
.subckt size_hv_pmos_wmin_d2 D0 D1 S B
XR D0 D0 S B sg13_hv_pmos w=0.3u l=1u ng=1 m=2
XO D1 D0 S B sg13_hv_pmos w=0.3u l=1u ng=1 m=4
.ends
.subckt size_hv_pmos_corner DA DB GA GB S B
XA DA GA S B sg13_hv_pmos w=0.3u l=0.4u ng=1 m=2
XB DB GB S B sg13_hv_pmos w=0.3u l=0.4u ng=1 m=2
.ends
.subckt size_hv_pmos_w044 DA DB GA GB S B
XA DA GA S B sg13_hv_pmos w=0.44u l=0.4u ng=1 m=2
XB DB GB S B sg13_hv_pmos w=0.44u l=0.4u ng=1 m=2
.ends
.subckt size_hv_pmos_w043 DA DB GA GB S B
XA DA GA S B sg13_hv_pmos w=0.43u l=0.4u ng=1 m=2
XB DB GB S B sg13_hv_pmos w=0.43u l=0.4u ng=1 m=2
.ends

* random draw cells
.subckt size_draw_a D0 D1 S B
XR D0 D0 S B sg13_lv_nmos w=1u l=0.15u ng=1 m=2
XO D1 D0 S B sg13_lv_nmos w=1u l=0.15u ng=1 m=2
.ends
.subckt size_draw_b DA DB GA GB S B
XA DA GA S B sg13_lv_nmos w=1u l=0.15u ng=1 m=2
XB DB GB S B sg13_lv_nmos w=1u l=0.15u ng=1 m=2
.ends
.subckt size_draw_c DA DB GA GB S B
XA DA GA S B sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XB DB GB S B sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
.subckt size_draw_d D0 D1 S B
XR D0 D0 S B sg13_lv_nmos w=1u l=0.2u ng=1 m=2
XO D1 D0 S B sg13_lv_nmos w=1u l=0.2u ng=1 m=2
.ends
.subckt size_draw_e D0 D1 D2 S B
XR  D0 D0 S B sg13_lv_nmos w=3.65u l=0.15u ng=1 m=2
XO1 D1 D0 S B sg13_lv_nmos w=3.65u l=0.15u ng=1 m=2
XO2 D2 D0 S B sg13_lv_nmos w=3.65u l=0.15u ng=1 m=4
.ends

* unequal row breaks
.subckt size_rows_hv_nmos DA DB GA GB S B
XA DA GA S B sg13_hv_nmos w=7.87u l=0.89u ng=1 m=8
XB DB GB S B sg13_hv_nmos w=7.87u l=0.89u ng=1 m=8
.ends
.subckt size_rows_hv_pmos DA DB GA GB S B
XA DA GA S B sg13_hv_pmos w=0.99u l=5.94u ng=1 m=6
XB DB GB S B sg13_hv_pmos w=0.99u l=5.94u ng=1 m=6
.ends
.subckt size_rows_lv_nmos_d1 DA DB GA GB S B
XA DA GA S B sg13_lv_nmos w=1u l=0.5u ng=1 m=8
XB DB GB S B sg13_lv_nmos w=1u l=0.5u ng=1 m=8
.ends
.subckt size_rows_lv_nmos_d2 DA DB GA GB S B
XA DA GA S B sg13_lv_nmos w=1u l=0.5u ng=1 m=8
XB DB GB S B sg13_lv_nmos w=1u l=0.5u ng=1 m=8
.ends
.subckt size_rows_lv_pmos_d1 DA DB GA GB S B
XA DA GA S B sg13_lv_pmos w=1u l=0.5u ng=1 m=8
XB DB GB S B sg13_lv_pmos w=1u l=0.5u ng=1 m=8
.ends
.subckt size_rows_lv_pmos_d2 DA DB GA GB S B
XA DA GA S B sg13_lv_pmos w=1u l=0.5u ng=1 m=8
XB DB GB S B sg13_lv_pmos w=1u l=0.5u ng=1 m=8
.ends
.subckt size_rows_hv_nmos_d1 DA DB GA GB S B
XA DA GA S B sg13_hv_nmos w=1u l=0.5u ng=1 m=8
XB DB GB S B sg13_hv_nmos w=1u l=0.5u ng=1 m=8
.ends
.subckt size_rows_hv_nmos_d2 DA DB GA GB S B
XA DA GA S B sg13_hv_nmos w=1u l=0.5u ng=1 m=8
XB DB GB S B sg13_hv_nmos w=1u l=0.5u ng=1 m=8
.ends
.subckt size_rows_hv_pmos_d1 DA DB GA GB S B
XA DA GA S B sg13_hv_pmos w=1u l=0.5u ng=1 m=8
XB DB GB S B sg13_hv_pmos w=1u l=0.5u ng=1 m=8
.ends
.subckt size_rows_hv_pmos_d2 DA DB GA GB S B
XA DA GA S B sg13_hv_pmos w=1u l=0.5u ng=1 m=8
XB DB GB S B sg13_hv_pmos w=1u l=0.5u ng=1 m=8
.ends

* third capacitor pad
.subckt size_capcc_third C1 C2 C3 B
XC1 C1 B cap_cmim w=2.94u l=2.94u m=23
XC2 C2 B cap_cmim w=2.94u l=2.94u m=27
XC3 C3 B cap_cmim w=2.94u l=2.94u m=17
.ends

* tap rings
.subckt size_ring_ntap_lv_pmos D0 D1 S B GUARD
XR D0 D0 S B sg13_lv_pmos w=1.1u l=0.13u ng=1 m=4
XO D1 D0 S B sg13_lv_pmos w=1.1u l=0.13u ng=1 m=8
.ends
.subckt size_ring_ntap_hv_pmos DA DB GA GB S B GUARD
XA DA GA S B sg13_hv_pmos w=0.5u l=0.5u ng=1 m=2
XB DB GB S B sg13_hv_pmos w=0.5u l=0.5u ng=1 m=2
.ends
.subckt size_ring_ptap_lv_nmos DA DB GA GB S B
XA DA GA S B sg13_lv_nmos w=1u l=1u ng=1 m=2
XB DB GB S B sg13_lv_nmos w=1u l=1u ng=1 m=2
.ends
.subckt size_ring_ptap_hv_nmos DA DB GA GB S B
XA DA GA S B sg13_hv_nmos w=1u l=1u ng=1 m=2
XB DB GB S B sg13_hv_nmos w=1u l=1u ng=1 m=2
.ends
.subckt size_ring_ptap_mirror D0 D1 S B
XR D0 D0 S B sg13_lv_nmos w=1u l=2u ng=1 m=2
XO D1 D0 S B sg13_lv_nmos w=1u l=2u ng=1 m=4
.ends
.subckt size_ring_ptap_photodiode K SUB
XD SUB K dantenna w=4u l=4u
.ends
