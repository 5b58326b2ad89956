v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {ipin.sym} -200 40 0 0 {name=p2 lab=b}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ga}
C {ipin.sym} -200 120 0 0 {name=p4 lab=gb}
C {opin.sym} -200 160 0 0 {name=p5 lab=lead}
C {opin.sym} -200 200 0 0 {name=p6 lab=lag}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
T {lead_ga = nand(ga, a)} -40 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1pd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=lead_ga}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {small, so the select pmos sets the idle node} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M1ps l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 110 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 140 0 0 {name=l14 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=lead_ga}
C {lab_pin.sym} 20 140 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M1nd l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 20 250 0 1 {name=l17 sig_type=std_logic lab=lead_ga}
C {lab_pin.sym} -20 280 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 310 0 1 {name=l19 sig_type=std_logic lab=lead_ga_stack}
C {lab_pin.sym} 20 280 0 1 {name=l20 sig_type=std_logic lab=vss}
T {wide select pmos holds the idle node against the data edge} 70 120 0 0 0.2 0.2 {}
T {data on top, 0.9 um2 for vth mismatch, narrow for little gate-drain coupling} 70 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M1ns l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 20 390 0 1 {name=l21 sig_type=std_logic lab=lead_ga_stack}
C {lab_pin.sym} -20 420 0 0 {name=l22 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 450 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l24 sig_type=std_logic lab=vss}
T {select below, twice the data width} 70 400 0 0 0.2 0.2 {}
T {lead_gb = nand(gb, b)} 560 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2pd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 30 0 1 {name=l27 sig_type=std_logic lab=lead_gb}
C {lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 140 0 0 {name=M2ps l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 110 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 140 0 0 {name=l30 sig_type=std_logic lab=gb}
C {lab_pin.sym} 620 170 0 1 {name=l31 sig_type=std_logic lab=lead_gb}
C {lab_pin.sym} 620 140 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 280 0 0 {name=M2nd l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 620 250 0 1 {name=l33 sig_type=std_logic lab=lead_gb}
C {lab_pin.sym} 580 280 0 0 {name=l34 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 310 0 1 {name=l35 sig_type=std_logic lab=lead_gb_stack}
C {lab_pin.sym} 620 280 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=M2ns l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 620 390 0 1 {name=l37 sig_type=std_logic lab=lead_gb_stack}
C {lab_pin.sym} 580 420 0 0 {name=l38 sig_type=std_logic lab=gb}
C {lab_pin.sym} 620 450 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 420 0 1 {name=l40 sig_type=std_logic lab=vss}
T {lag_ga = nand(ga, b)} 1160 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3pd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l42 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 30 0 1 {name=l43 sig_type=std_logic lab=lag_ga}
C {lab_pin.sym} 1220 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 140 0 0 {name=M3ps l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 110 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 140 0 0 {name=l46 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1220 170 0 1 {name=l47 sig_type=std_logic lab=lag_ga}
C {lab_pin.sym} 1220 140 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 280 0 0 {name=M3nd l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 1220 250 0 1 {name=l49 sig_type=std_logic lab=lag_ga}
C {lab_pin.sym} 1180 280 0 0 {name=l50 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 310 0 1 {name=l51 sig_type=std_logic lab=lag_ga_stack}
C {lab_pin.sym} 1220 280 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=M3ns l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 1220 390 0 1 {name=l53 sig_type=std_logic lab=lag_ga_stack}
C {lab_pin.sym} 1180 420 0 0 {name=l54 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1220 450 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 420 0 1 {name=l56 sig_type=std_logic lab=vss}
T {lag_gb = nand(gb, a)} 1760 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M4pd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1820 -30 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l58 sig_type=std_logic lab=a}
C {lab_pin.sym} 1820 30 0 1 {name=l59 sig_type=std_logic lab=lag_gb}
C {lab_pin.sym} 1820 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 140 0 0 {name=M4ps l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1820 110 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 140 0 0 {name=l62 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1820 170 0 1 {name=l63 sig_type=std_logic lab=lag_gb}
C {lab_pin.sym} 1820 140 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 280 0 0 {name=M4nd l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 1820 250 0 1 {name=l65 sig_type=std_logic lab=lag_gb}
C {lab_pin.sym} 1780 280 0 0 {name=l66 sig_type=std_logic lab=a}
C {lab_pin.sym} 1820 310 0 1 {name=l67 sig_type=std_logic lab=lag_gb_stack}
C {lab_pin.sym} 1820 280 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 420 0 0 {name=M4ns l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 1820 390 0 1 {name=l69 sig_type=std_logic lab=lag_gb_stack}
C {lab_pin.sym} 1780 420 0 0 {name=l70 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1820 450 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 420 0 1 {name=l72 sig_type=std_logic lab=vss}
T {lead = nand(lead_ga, lead_gb)} 2360 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M5p1 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.952p ad=0.952p ps=6.28u pd=6.28u}
C {lab_pin.sym} 2420 -30 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l74 sig_type=std_logic lab=lead_ga}
C {lab_pin.sym} 2420 30 0 1 {name=l75 sig_type=std_logic lab=lead}
C {lab_pin.sym} 2420 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {timed rise, sized for the edge of a unit output inverter} 2470 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 560 0 0 {name=M5p2 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.952p ad=0.952p ps=6.28u pd=6.28u}
C {lab_pin.sym} 2420 530 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 560 0 0 {name=l90 sig_type=std_logic lab=lead_gb}
C {lab_pin.sym} 2420 590 0 1 {name=l91 sig_type=std_logic lab=lead}
C {lab_pin.sym} 2420 560 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1120 0 0 {name=M5n1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2420 1090 0 1 {name=l105 sig_type=std_logic lab=lead}
C {lab_pin.sym} 2380 1120 0 0 {name=l106 sig_type=std_logic lab=lead_ga}
C {lab_pin.sym} 2420 1150 0 1 {name=l107 sig_type=std_logic lab=lead_stack1}
C {lab_pin.sym} 2420 1120 0 1 {name=l108 sig_type=std_logic lab=vss}
T {mirrored stacks, untimed fall} 2470 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1260 0 0 {name=M5n2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2420 1230 0 1 {name=l109 sig_type=std_logic lab=lead_stack1}
C {lab_pin.sym} 2380 1260 0 0 {name=l110 sig_type=std_logic lab=lead_gb}
C {lab_pin.sym} 2420 1290 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1260 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=M5n3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2420 1370 0 1 {name=l113 sig_type=std_logic lab=lead}
C {lab_pin.sym} 2380 1400 0 0 {name=l114 sig_type=std_logic lab=lead_gb}
C {lab_pin.sym} 2420 1430 0 1 {name=l115 sig_type=std_logic lab=lead_stack2}
C {lab_pin.sym} 2420 1400 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1540 0 0 {name=M5n4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2420 1510 0 1 {name=l117 sig_type=std_logic lab=lead_stack2}
C {lab_pin.sym} 2380 1540 0 0 {name=l118 sig_type=std_logic lab=lead_ga}
C {lab_pin.sym} 2420 1570 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1540 0 1 {name=l120 sig_type=std_logic lab=vss}
T {lag = nand(lag_ga, lag_gb)} 2960 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M6p1 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.952p ad=0.952p ps=6.28u pd=6.28u}
C {lab_pin.sym} 3020 -30 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l122 sig_type=std_logic lab=lag_ga}
C {lab_pin.sym} 3020 30 0 1 {name=l123 sig_type=std_logic lab=lag}
C {lab_pin.sym} 3020 0 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 560 0 0 {name=M6p2 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.952p ad=0.952p ps=6.28u pd=6.28u}
C {lab_pin.sym} 3020 530 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 560 0 0 {name=l138 sig_type=std_logic lab=lag_gb}
C {lab_pin.sym} 3020 590 0 1 {name=l139 sig_type=std_logic lab=lag}
C {lab_pin.sym} 3020 560 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1120 0 0 {name=M6n1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 3020 1090 0 1 {name=l153 sig_type=std_logic lab=lag}
C {lab_pin.sym} 2980 1120 0 0 {name=l154 sig_type=std_logic lab=lag_ga}
C {lab_pin.sym} 3020 1150 0 1 {name=l155 sig_type=std_logic lab=lag_stack1}
C {lab_pin.sym} 3020 1120 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1260 0 0 {name=M6n2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 3020 1230 0 1 {name=l157 sig_type=std_logic lab=lag_stack1}
C {lab_pin.sym} 2980 1260 0 0 {name=l158 sig_type=std_logic lab=lag_gb}
C {lab_pin.sym} 3020 1290 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1260 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1400 0 0 {name=M6n3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 3020 1370 0 1 {name=l161 sig_type=std_logic lab=lag}
C {lab_pin.sym} 2980 1400 0 0 {name=l162 sig_type=std_logic lab=lag_gb}
C {lab_pin.sym} 3020 1430 0 1 {name=l163 sig_type=std_logic lab=lag_stack2}
C {lab_pin.sym} 3020 1400 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1540 0 0 {name=M6n4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 3020 1510 0 1 {name=l165 sig_type=std_logic lab=lag_stack2}
C {lab_pin.sym} 2980 1540 0 0 {name=l166 sig_type=std_logic lab=lag_ga}
C {lab_pin.sym} 3020 1570 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1540 0 1 {name=l168 sig_type=std_logic lab=vss}
