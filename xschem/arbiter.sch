v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {ipin.sym} -200 40 0 0 {name=p2 lab=b}
C {opin.sym} -200 80 0 0 {name=p3 lab=ga}
C {opin.sym} -200 120 0 0 {name=p4 lab=gb}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
T {latch_a = nand(a, latch_b), ga} -40 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1pr l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {re-arm only} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M1pf l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 110 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 140 0 0 {name=l12 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 20 140 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {strong, lifts the metastable point} 70 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M1nf l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 20 250 0 1 {name=l15 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} -20 280 0 0 {name=l16 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 20 310 0 1 {name=l17 sig_type=std_logic lab=latch_a_stack}
C {lab_pin.sym} 20 280 0 1 {name=l18 sig_type=std_logic lab=vss}
T {feedback on top, so the request pin sees no latch swing} 70 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M1nr l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 20 390 0 1 {name=l19 sig_type=std_logic lab=latch_a_stack}
C {lab_pin.sym} -20 420 0 0 {name=l20 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 450 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l22 sig_type=std_logic lab=vss}
T {L 0.18u for lower vth at slow_cold} 70 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=M1fp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 530 0 1 {name=l23 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} -20 560 0 0 {name=l24 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 20 590 0 1 {name=l25 sig_type=std_logic lab=filter_a}
C {lab_pin.sym} 20 560 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {filter, sourced from the other latch node} 70 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M1fn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 670 0 1 {name=l27 sig_type=std_logic lab=filter_a}
C {lab_pin.sym} -20 700 0 0 {name=l28 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 20 730 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=M1ip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 810 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 840 0 0 {name=l32 sig_type=std_logic lab=filter_a}
C {lab_pin.sym} 20 870 0 1 {name=l33 sig_type=std_logic lab=grant_a_n}
C {lab_pin.sym} 20 840 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {skewed for the rising grant} 70 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=M1in l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 950 0 1 {name=l35 sig_type=std_logic lab=grant_a_n}
C {lab_pin.sym} -20 980 0 0 {name=l36 sig_type=std_logic lab=filter_a}
C {lab_pin.sym} 20 1010 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 980 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M1op l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 1090 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l40 sig_type=std_logic lab=grant_a_n}
C {lab_pin.sym} 20 1150 0 1 {name=l41 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 1120 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {drives two select inputs and wire} 70 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=M1on l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1230 0 1 {name=l43 sig_type=std_logic lab=ga}
C {lab_pin.sym} -20 1260 0 0 {name=l44 sig_type=std_logic lab=grant_a_n}
C {lab_pin.sym} 20 1290 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1260 0 1 {name=l46 sig_type=std_logic lab=vss}
T {latch_b = nand(b, latch_a), gb} 560 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2pr l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -30 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l48 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 30 0 1 {name=l49 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 620 0 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 140 0 0 {name=M2pf l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 110 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 140 0 0 {name=l52 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 620 170 0 1 {name=l53 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 620 140 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 280 0 0 {name=M2nf l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 620 250 0 1 {name=l55 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 580 280 0 0 {name=l56 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 620 310 0 1 {name=l57 sig_type=std_logic lab=latch_b_stack}
C {lab_pin.sym} 620 280 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=M2nr l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 620 390 0 1 {name=l59 sig_type=std_logic lab=latch_b_stack}
C {lab_pin.sym} 580 420 0 0 {name=l60 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 450 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 420 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 560 0 0 {name=M2fp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 530 0 1 {name=l63 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 580 560 0 0 {name=l64 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 620 590 0 1 {name=l65 sig_type=std_logic lab=filter_b}
C {lab_pin.sym} 620 560 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M2fn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 670 0 1 {name=l67 sig_type=std_logic lab=filter_b}
C {lab_pin.sym} 580 700 0 0 {name=l68 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 620 730 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 840 0 0 {name=M2ip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 810 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 840 0 0 {name=l72 sig_type=std_logic lab=filter_b}
C {lab_pin.sym} 620 870 0 1 {name=l73 sig_type=std_logic lab=grant_b_n}
C {lab_pin.sym} 620 840 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 980 0 0 {name=M2in l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 950 0 1 {name=l75 sig_type=std_logic lab=grant_b_n}
C {lab_pin.sym} 580 980 0 0 {name=l76 sig_type=std_logic lab=filter_b}
C {lab_pin.sym} 620 1010 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 980 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1120 0 0 {name=M2op l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 620 1090 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1120 0 0 {name=l80 sig_type=std_logic lab=grant_b_n}
C {lab_pin.sym} 620 1150 0 1 {name=l81 sig_type=std_logic lab=gb}
C {lab_pin.sym} 620 1120 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1260 0 0 {name=M2on l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 1230 0 1 {name=l83 sig_type=std_logic lab=gb}
C {lab_pin.sym} 580 1260 0 0 {name=l84 sig_type=std_logic lab=grant_b_n}
C {lab_pin.sym} 620 1290 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1260 0 1 {name=l86 sig_type=std_logic lab=vss}
