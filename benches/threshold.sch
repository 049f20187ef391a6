v {xschem version=3.4.7 file_version=1.2
*------------------------------------------------------------------------------
* threshold.sch  Contrast thresholds of the pixel
*------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {csdvs_pixel.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 0 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 20 0 0 {name=p2 sig_type=std_logic lab=GND}
C {lab_pin.sym} -100 40 0 0 {name=p3 sig_type=std_logic lab=pd}
C {lab_pin.sym} -100 60 0 0 {name=p4 sig_type=std_logic lab=rst}
C {lab_pin.sym} -100 80 0 0 {name=p5 sig_type=std_logic lab=vb_pr}
C {lab_pin.sym} -100 100 0 0 {name=p6 sig_type=std_logic lab=vb_sf1}
C {lab_pin.sym} -100 120 0 0 {name=p7 sig_type=std_logic lab=vb_sf2}
C {lab_pin.sym} -100 140 0 0 {name=p8 sig_type=std_logic lab=vb_dn}
C {lab_pin.sym} -100 160 0 0 {name=p9 sig_type=std_logic lab=vb_on}
C {lab_pin.sym} -100 180 0 0 {name=p10 sig_type=std_logic lab=vb_off}
C {lab_pin.sym} -100 200 0 0 {name=p11 sig_type=std_logic lab=vb_refr}
C {lab_pin.sym} 100 0 0 1 {name=p12 sig_type=std_logic lab=on_out}
C {lab_pin.sym} 100 20 0 1 {name=p13 sig_type=std_logic lab=off_out}
C {lab_pin.sym} 100 40 0 1 {name=p14 sig_type=std_logic lab=vs}
C {lab_pin.sym} 100 60 0 1 {name=p15 sig_type=std_logic lab=r_e}
C {lab_pin.sym} 100 80 0 1 {name=p16 sig_type=std_logic lab=r_n}
C {csdvs_bias.sym} -500 0 0 0 {name=xbias}
C {lab_pin.sym} -600 0 0 0 {name=p17 sig_type=std_logic lab=vdd_bias}
C {lab_pin.sym} -600 20 0 0 {name=p18 sig_type=std_logic lab=GND}
C {lab_pin.sym} -400 0 0 1 {name=p19 sig_type=std_logic lab=vb_pr}
C {lab_pin.sym} -400 20 0 1 {name=p20 sig_type=std_logic lab=vb_sf1}
C {lab_pin.sym} -400 40 0 1 {name=p21 sig_type=std_logic lab=vb_sf2}
C {lab_pin.sym} -400 60 0 1 {name=p22 sig_type=std_logic lab=vb_dn}
C {lab_pin.sym} -400 80 0 1 {name=p23 sig_type=std_logic lab=vb_on}
C {lab_pin.sym} -400 100 0 1 {name=p24 sig_type=std_logic lab=vb_off}
C {lab_pin.sym} -400 120 0 1 {name=p25 sig_type=std_logic lab=vb_refr}
C {vsource.sym} -600 400 0 0 {name=vpix value=\{vdd\}}
C {lab_pin.sym} -600 370 0 0 {name=p26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 430 0 0 {name=p27 sig_type=std_logic lab=GND}
C {vsource.sym} -480 400 0 0 {name=vbias value=\{vdd\}}
C {lab_pin.sym} -480 370 0 0 {name=p28 sig_type=std_logic lab=vdd_bias}
C {lab_pin.sym} -480 430 0 0 {name=p29 sig_type=std_logic lab=GND}
C {isource.sym} -360 400 0 0 {name=ipr value=\{i_pr\}}
C {lab_pin.sym} -360 370 0 0 {name=p30 sig_type=std_logic lab=vb_pr}
C {lab_pin.sym} -360 430 0 0 {name=p31 sig_type=std_logic lab=GND}
C {isource.sym} -240 400 0 0 {name=isf1 value=\{i_sf1\}}
C {lab_pin.sym} -240 370 0 0 {name=p32 sig_type=std_logic lab=vdd_bias}
C {lab_pin.sym} -240 430 0 0 {name=p33 sig_type=std_logic lab=vb_sf1}
C {isource.sym} -120 400 0 0 {name=isf2 value=\{i_sf2\}}
C {lab_pin.sym} -120 370 0 0 {name=p34 sig_type=std_logic lab=vdd_bias}
C {lab_pin.sym} -120 430 0 0 {name=p35 sig_type=std_logic lab=vb_sf2}
C {isource.sym} 0 400 0 0 {name=idn value=\{i_dn\}}
C {lab_pin.sym} 0 370 0 0 {name=p36 sig_type=std_logic lab=vdd_bias}
C {lab_pin.sym} 0 430 0 0 {name=p37 sig_type=std_logic lab=vb_dn}
C {isource.sym} 120 400 0 0 {name=ion value=\{i_on\}}
C {lab_pin.sym} 120 370 0 0 {name=p38 sig_type=std_logic lab=vdd_bias}
C {lab_pin.sym} 120 430 0 0 {name=p39 sig_type=std_logic lab=vb_on}
C {isource.sym} 240 400 0 0 {name=ioff value=\{i_off\}}
C {lab_pin.sym} 240 370 0 0 {name=p40 sig_type=std_logic lab=vdd_bias}
C {lab_pin.sym} 240 430 0 0 {name=p41 sig_type=std_logic lab=vb_off}
C {isource.sym} 360 400 0 0 {name=irefr value=\{i_refr\}}
C {lab_pin.sym} 360 370 0 0 {name=p42 sig_type=std_logic lab=vb_refr}
C {lab_pin.sym} 360 430 0 0 {name=p43 sig_type=std_logic lab=GND}
C {bsource.sym} 480 400 0 0 {name=bph VAR=I FUNC="\{iph\} * exp(\{direction\} * max(time - \{t_up\}, 0) / \{tau\})" m=1}
C {lab_pin.sym} 480 370 0 0 {name=p44 sig_type=std_logic lab=pd}
C {lab_pin.sym} 480 430 0 0 {name=p45 sig_type=std_logic lab=sink}
C {vsource.sym} 600 400 0 0 {name=vph value=0}
C {lab_pin.sym} 600 370 0 0 {name=p46 sig_type=std_logic lab=sink}
C {lab_pin.sym} 600 430 0 0 {name=p47 sig_type=std_logic lab=GND}
C {vsource.sym} 720 400 0 0 {name=vrst value="pwl(0 \{vdd\} \{t_release\} \{vdd\} \{t_release + 1u\} 0)"}
C {lab_pin.sym} 720 370 0 0 {name=p48 sig_type=std_logic lab=rst}
C {lab_pin.sym} 720 430 0 0 {name=p49 sig_type=std_logic lab=GND}
C {res.sym} 840 400 0 0 {name=rhold_e value=1e13 m=1}
C {lab_pin.sym} 840 370 0 0 {name=p50 sig_type=std_logic lab=r_e}
C {lab_pin.sym} 840 430 0 0 {name=p51 sig_type=std_logic lab=hold}
C {res.sym} 960 400 0 0 {name=rhold_n value=1e13 m=1}
C {lab_pin.sym} 960 370 0 0 {name=p52 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 960 430 0 0 {name=p53 sig_type=std_logic lab=hold}
C {vsource.sym} 1080 400 0 0 {name=vhold value=0.6}
C {lab_pin.sym} 1080 370 0 0 {name=p54 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1080 430 0 0 {name=p55 sig_type=std_logic lab=GND}
C {code_shown.sym} -600 560 0 0 {name=measure only_toplevel=true
value="
.param iph = 1n
.include ../../build/bias/typ.spice
.include ../../benches/options.inc
.include ../../benches/threshold.ctl
"}
