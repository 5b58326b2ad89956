v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=x}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=vbn}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=vbk}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=rearm_b}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vss}
T {timed fall of x} -40 -530 0 0 0.3 0.3 {}
T {detector, three inverters} 560 -530 0 0 0.3 0.3 {}
T {keeper} 1160 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 -450 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -420 0 0 {name=l2 sig_type=std_logic lab=rearm_b}
C {lab_pin.sym} 120 -390 0 1 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 -420 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {re-arm pull-up, unstarved} 160 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 120 -210 0 1 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 80 -180 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 -150 0 1 {name=l7 sig_type=std_logic lab=m}
C {lab_pin.sym} 120 -180 0 1 {name=l8 sig_type=std_logic lab=vss}
T {switch, the whole input load} 160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MNS l=0.5u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.58p ad=2.28p ps=19.16u pd=16.56u}
C {lab_pin.sym} 120 -90 0 1 {name=l9 sig_type=std_logic lab=m}
C {lab_pin.sym} 80 -60 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {starving, 12 fingers as the bias replica} 160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -420 0 0 {name=MPD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 720 -450 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -420 0 0 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 -390 0 1 {name=l15 sig_type=std_logic lab=d1}
C {lab_pin.sym} 720 -420 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {sees the ramp, high trip, its gate holds most of the timed charge} 760 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MND1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 -330 0 1 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 680 -300 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 -270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {sees the ramp, weak so the trip sits high} 760 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -180 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 -210 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -180 0 0 {name=l22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 720 -150 0 1 {name=l23 sig_type=std_logic lab=d2}
C {lab_pin.sym} 720 -180 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {re-arm only} 760 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=MND2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 -90 0 1 {name=l25 sig_type=std_logic lab=d2}
C {lab_pin.sym} 680 -60 0 0 {name=l26 sig_type=std_logic lab=d1}
C {lab_pin.sym} 720 -30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -60 0 1 {name=l28 sig_type=std_logic lab=vss}
T {timed fall of d2, low trip} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 60 0 0 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 720 90 0 1 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 720 60 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {output, the edge of every line} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 180 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 150 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 180 0 0 {name=l34 sig_type=std_logic lab=d2}
C {lab_pin.sym} 720 210 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 180 0 1 {name=l36 sig_type=std_logic lab=vss}
T {output, re-arm} 760 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -420 0 0 {name=MPK l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1320 -450 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -420 0 0 {name=l38 sig_type=std_logic lab=vbk}
C {lab_pin.sym} 1320 -390 0 1 {name=l39 sig_type=std_logic lab=k}
C {lab_pin.sym} 1320 -420 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {keeper source, copied by the bias diode} 1360 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MPKS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1320 -330 0 1 {name=l41 sig_type=std_logic lab=k}
C {lab_pin.sym} 1280 -300 0 0 {name=l42 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1320 -270 0 1 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 1320 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {keeper off once the detector trips} 1360 -310 0 0 0.2 0.2 {}
