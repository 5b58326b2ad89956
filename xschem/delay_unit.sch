v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first inverter: falling x starved by MNS} -40 -430 0 0 0.3 0.3 {}
T {second inverter: rising out starved by MPS} 560 -430 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} 1000 -300 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=vbn}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=vbp}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=rearm}
C {ipin.sym} -300 -140 0 0 {name=p6 lab=rearm_b}
C {iopin.sym} -300 -100 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MP1 l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 120 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 -270 0 1 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {keeper only, weak so it barely fights the starved ramp} 160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -380 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 -410 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -380 0 0 {name=l6 sig_type=std_logic lab=rearm_b}
C {lab_pin.sym} 120 -350 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 -380 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {re-arm pull-up, wins over the starved stack} 160 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 120 -230 0 1 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 80 -200 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 -170 0 1 {name=l11 sig_type=std_logic lab=m}
C {lab_pin.sym} 120 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {switch, short and wide so MNS sets the current} 160 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MNS l=1u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {lab_pin.sym} 120 -130 0 1 {name=l13 sig_type=std_logic lab=m}
C {lab_pin.sym} 80 -100 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {starving, L 1u against dL spread, shared drain keeps m small} 160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MPS l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 720 -130 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -100 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -70 0 1 {name=l19 sig_type=std_logic lab=mp}
C {lab_pin.sym} 720 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {starving, L 1u, twice the NMOS width for mobility} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 720 -230 0 1 {name=l21 sig_type=std_logic lab=mp}
C {lab_pin.sym} 680 -200 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 -170 0 1 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 720 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {switch, short and wide so MPS sets the current} 760 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MN2 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 720 -330 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 -300 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 -270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {keeper only, weak so it barely fights the starved ramp} 760 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -380 0 0 {name=MNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 -410 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 -380 0 0 {name=l30 sig_type=std_logic lab=rearm}
C {lab_pin.sym} 720 -350 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -380 0 1 {name=l32 sig_type=std_logic lab=vss}
T {re-arm pull-down} 760 -390 0 0 0.2 0.2 {}
