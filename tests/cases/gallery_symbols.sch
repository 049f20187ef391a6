v {xschem version=3.4.7 file_version=1.2
*------------------------------------------------------------------------------
* gallery_symbols.sch  Every gallery symbol placed once
*------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {gal_pair_cmp.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 -20 0 0 {name=l1_1 sig_type=std_logic lab=x1_da}
C {lab_pin.sym} -60 0 0 0 {name=l1_2 sig_type=std_logic lab=x1_db}
C {lab_pin.sym} -60 20 0 0 {name=l1_3 sig_type=std_logic lab=x1_ga}
C {lab_pin.sym} 60 -20 0 1 {name=l1_4 sig_type=std_logic lab=x1_gb}
C {lab_pin.sym} 60 0 0 1 {name=l1_5 sig_type=std_logic lab=x1_s}
C {lab_pin.sym} 60 20 0 1 {name=l1_6 sig_type=std_logic lab=x1_b}
C {gal_pair_abab.sym} 300 0 0 0 {name=x2}
C {lab_pin.sym} 240 -20 0 0 {name=l2_1 sig_type=std_logic lab=x2_da}
C {lab_pin.sym} 240 0 0 0 {name=l2_2 sig_type=std_logic lab=x2_db}
C {lab_pin.sym} 240 20 0 0 {name=l2_3 sig_type=std_logic lab=x2_ga}
C {lab_pin.sym} 360 -20 0 1 {name=l2_4 sig_type=std_logic lab=x2_gb}
C {lab_pin.sym} 360 0 0 1 {name=l2_5 sig_type=std_logic lab=x2_s}
C {lab_pin.sym} 360 20 0 1 {name=l2_6 sig_type=std_logic lab=x2_b}
C {gal_pair_2d.sym} 600 0 0 0 {name=x3}
C {lab_pin.sym} 540 -20 0 0 {name=l3_1 sig_type=std_logic lab=x3_da}
C {lab_pin.sym} 540 0 0 0 {name=l3_2 sig_type=std_logic lab=x3_db}
C {lab_pin.sym} 540 20 0 0 {name=l3_3 sig_type=std_logic lab=x3_ga}
C {lab_pin.sym} 660 -20 0 1 {name=l3_4 sig_type=std_logic lab=x3_gb}
C {lab_pin.sym} 660 0 0 1 {name=l3_5 sig_type=std_logic lab=x3_s}
C {lab_pin.sym} 660 20 0 1 {name=l3_6 sig_type=std_logic lab=x3_b}
C {gal_pair_hv.sym} 900 0 0 0 {name=x4}
C {lab_pin.sym} 840 -20 0 0 {name=l4_1 sig_type=std_logic lab=x4_da}
C {lab_pin.sym} 840 0 0 0 {name=l4_2 sig_type=std_logic lab=x4_db}
C {lab_pin.sym} 840 20 0 0 {name=l4_3 sig_type=std_logic lab=x4_ga}
C {lab_pin.sym} 960 -20 0 1 {name=l4_4 sig_type=std_logic lab=x4_gb}
C {lab_pin.sym} 960 0 0 1 {name=l4_5 sig_type=std_logic lab=x4_s}
C {lab_pin.sym} 960 20 0 1 {name=l4_6 sig_type=std_logic lab=x4_b}
C {gal_mirror_n11.sym} 0 200 0 0 {name=x5}
C {lab_pin.sym} -60 190 0 0 {name=l5_1 sig_type=std_logic lab=x5_d0}
C {lab_pin.sym} -60 210 0 0 {name=l5_2 sig_type=std_logic lab=x5_d1}
C {lab_pin.sym} 60 190 0 1 {name=l5_3 sig_type=std_logic lab=x5_s}
C {lab_pin.sym} 60 210 0 1 {name=l5_4 sig_type=std_logic lab=x5_b}
C {gal_mirror_n14.sym} 300 200 0 0 {name=x6}
C {lab_pin.sym} 240 190 0 0 {name=l6_1 sig_type=std_logic lab=x6_d0}
C {lab_pin.sym} 240 210 0 0 {name=l6_2 sig_type=std_logic lab=x6_d1}
C {lab_pin.sym} 360 190 0 1 {name=l6_3 sig_type=std_logic lab=x6_s}
C {lab_pin.sym} 360 210 0 1 {name=l6_4 sig_type=std_logic lab=x6_b}
C {gal_mirror_p21.sym} 600 200 0 0 {name=x7}
C {lab_pin.sym} 540 190 0 0 {name=l7_1 sig_type=std_logic lab=x7_d0}
C {lab_pin.sym} 540 210 0 0 {name=l7_2 sig_type=std_logic lab=x7_d1}
C {lab_pin.sym} 660 190 0 1 {name=l7_3 sig_type=std_logic lab=x7_s}
C {lab_pin.sym} 660 210 0 1 {name=l7_4 sig_type=std_logic lab=x7_b}
C {gal_cmp_ring.sym} 900 200 0 0 {name=x8}
C {lab_pin.sym} 830 170 0 0 {name=l8_1 sig_type=std_logic lab=x8_da}
C {lab_pin.sym} 830 190 0 0 {name=l8_2 sig_type=std_logic lab=x8_db}
C {lab_pin.sym} 830 210 0 0 {name=l8_3 sig_type=std_logic lab=x8_ga}
C {lab_pin.sym} 830 230 0 0 {name=l8_4 sig_type=std_logic lab=x8_gb}
C {lab_pin.sym} 970 170 0 1 {name=l8_5 sig_type=std_logic lab=x8_s}
C {lab_pin.sym} 970 190 0 1 {name=l8_6 sig_type=std_logic lab=x8_b}
C {lab_pin.sym} 970 210 0 1 {name=l8_7 sig_type=std_logic lab=x8_sub}
C {gal_nring.sym} 1200 200 0 0 {name=x9}
C {lab_pin.sym} 1120 170 0 0 {name=l9_1 sig_type=std_logic lab=x9_da}
C {lab_pin.sym} 1120 190 0 0 {name=l9_2 sig_type=std_logic lab=x9_db}
C {lab_pin.sym} 1120 210 0 0 {name=l9_3 sig_type=std_logic lab=x9_ga}
C {lab_pin.sym} 1120 230 0 0 {name=l9_4 sig_type=std_logic lab=x9_gb}
C {lab_pin.sym} 1280 170 0 1 {name=l9_5 sig_type=std_logic lab=x9_s}
C {lab_pin.sym} 1280 190 0 1 {name=l9_6 sig_type=std_logic lab=x9_b}
C {lab_pin.sym} 1280 210 0 1 {name=l9_7 sig_type=std_logic lab=x9_guard}
C {gal_capcc_2.sym} 0 400 0 0 {name=x10}
C {lab_pin.sym} -60 390 0 0 {name=l10_1 sig_type=std_logic lab=x10_c1}
C {lab_pin.sym} -60 410 0 0 {name=l10_2 sig_type=std_logic lab=x10_c2}
C {lab_pin.sym} 60 390 0 1 {name=l10_3 sig_type=std_logic lab=x10_b}
C {gal_capcc_3.sym} 300 400 0 0 {name=x11}
C {lab_pin.sym} 240 390 0 0 {name=l11_1 sig_type=std_logic lab=x11_c1}
C {lab_pin.sym} 240 410 0 0 {name=l11_2 sig_type=std_logic lab=x11_c2}
C {lab_pin.sym} 360 390 0 1 {name=l11_3 sig_type=std_logic lab=x11_c3}
C {lab_pin.sym} 360 410 0 1 {name=l11_4 sig_type=std_logic lab=x11_b}
C {gal_photodiode.sym} 600 400 0 0 {name=x12}
C {lab_pin.sym} 530 400 0 0 {name=l12_1 sig_type=std_logic lab=x12_k}
C {lab_pin.sym} 670 400 0 1 {name=l12_2 sig_type=std_logic lab=x12_sub}
C {gal_rhigh_1.sym} 0 600 0 0 {name=x13}
C {lab_pin.sym} -60 600 0 0 {name=l13_1 sig_type=std_logic lab=x13_a}
C {lab_pin.sym} 60 600 0 1 {name=l13_2 sig_type=std_logic lab=x13_b}
C {gal_rhigh_2.sym} 300 600 0 0 {name=x14}
C {lab_pin.sym} 240 600 0 0 {name=l14_1 sig_type=std_logic lab=x14_a}
C {lab_pin.sym} 360 600 0 1 {name=l14_2 sig_type=std_logic lab=x14_b}
