v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -3100 -1400 0 0 {name=p1 lab=iref}
C {ipin.sym} -3100 -1360 0 0 {name=p2 lab=coarse}
C {opin.sym} -2800 -1400 0 0 {name=p3 lab=vbn_fast}
C {opin.sym} -2800 -1360 0 0 {name=p4 lab=vbp_fast}
C {opin.sym} -2800 -1320 0 0 {name=p5 lab=vbn_off}
C {opin.sym} -2800 -1280 0 0 {name=p6 lab=vbp_off}
C {opin.sym} -2800 -1240 0 0 {name=p7 lab=vbn_80}
C {opin.sym} -2800 -1200 0 0 {name=p8 lab=vbp_80}
C {opin.sym} -2800 -1160 0 0 {name=p9 lab=vbn_20}
C {opin.sym} -2800 -1120 0 0 {name=p10 lab=vbp_20}
C {iopin.sym} -3100 -1280 0 0 {name=p11 lab=vdd}
C {iopin.sym} -3100 -1240 0 0 {name=p12 lab=vss}
T {reference and cascode bias} -3100 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2900 -900 0 0 {name=MPB l=4u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} -2880 -930 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2920 -900 0 0 {name=l2 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -2880 -870 0 1 {name=l3 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -2880 -900 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {vcp diode, mirror drains 0.2 v below vdd} -2810 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2900 0 0 0 {name=MNB l=16u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
C {lab_pin.sym} -2880 -30 0 1 {name=l5 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -2920 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} -2880 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2880 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {4 fingers, 0.50 uA} -2810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 -900 0 0 {name=MPBC l=4u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} -2180 -930 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2220 -900 0 0 {name=l10 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -2180 -870 0 1 {name=l11 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -2180 -900 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {copy of MPB} -2110 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 0 0 0 {name=MNBD l=18u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -2180 -30 0 1 {name=l13 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -2220 0 0 0 {name=l14 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -2180 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2180 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {vcn diode, long l lifts the drains when hot} -2110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 -300 0 0 {name=MNC0 l=4u w=80u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=15.5p ad=15.2p ps=113u pd=110.4u}
C {lab_pin.sym} -1480 -330 0 1 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} -1520 -300 0 0 {name=l18 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -1480 -270 0 1 {name=l19 sig_type=std_logic lab=dn0}
C {lab_pin.sym} -1480 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {master cascode} -1410 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 0 0 0 {name=MN0 l=16u w=80u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=15.5p ad=15.2p ps=113u pd=110.4u}
C {lab_pin.sym} -1480 -30 0 1 {name=l21 sig_type=std_logic lab=dn0}
C {lab_pin.sym} -1520 0 0 0 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} -1480 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1480 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {master, 80 fingers at 0.125 uA} -1410 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -900 0 0 {name=MP0 l=8u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.1p ad=0.95p ps=10.4u pd=8.8u}
C {lab_pin.sym} -780 -930 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 -900 0 0 {name=l26 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -780 -870 0 1 {name=l27 sig_type=std_logic lab=dp0}
C {lab_pin.sym} -780 -900 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {pmos master, 10 fingers} -710 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -600 0 0 {name=MPC0 l=2u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.1p ad=0.95p ps=10.4u pd=8.8u}
C {lab_pin.sym} -780 -630 0 1 {name=l29 sig_type=std_logic lab=dp0}
C {lab_pin.sym} -820 -600 0 0 {name=l30 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -780 -570 0 1 {name=l31 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -780 -600 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {pmos master cascode} -710 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -300 0 0 {name=MNFC l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.82p ad=1.52p ps=13.64u pd=11.04u}
C {lab_pin.sym} -780 -330 0 1 {name=l33 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -820 -300 0 0 {name=l34 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -780 -270 0 1 {name=l35 sig_type=std_logic lab=dnf}
C {lab_pin.sym} -780 -300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {feed cascode} -710 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 0 0 0 {name=MNF l=16u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.82p ad=1.52p ps=13.64u pd=11.04u}
C {lab_pin.sym} -780 -30 0 1 {name=l37 sig_type=std_logic lab=dnf}
C {lab_pin.sym} -820 0 0 0 {name=l38 sig_type=std_logic lab=iref}
C {lab_pin.sym} -780 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {8 fingers, 1.00 uA feed} -710 40 0 0 0.2 0.2 {}
T {range select and gate switches} -3100 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2900 600 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -2880 570 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2920 600 0 0 {name=l42 sig_type=std_logic lab=coarse}
C {lab_pin.sym} -2880 630 0 1 {name=l43 sig_type=std_logic lab=coarse_b}
C {lab_pin.sym} -2880 600 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {coarse_b} -2810 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2900 900 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -2880 870 0 1 {name=l45 sig_type=std_logic lab=coarse_b}
C {lab_pin.sym} -2920 900 0 0 {name=l46 sig_type=std_logic lab=coarse}
C {lab_pin.sym} -2880 930 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2880 900 0 1 {name=l48 sig_type=std_logic lab=vss}
T {coarse_b} -2810 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 600 0 0 {name=MNT_GN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -2280 570 0 1 {name=l49 sig_type=std_logic lab=gn_sw}
C {lab_pin.sym} -2320 600 0 0 {name=l50 sig_type=std_logic lab=coarse_b}
C {lab_pin.sym} -2280 630 0 1 {name=l51 sig_type=std_logic lab=iref}
C {lab_pin.sym} -2280 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {gate switch, l 0.5u against leakage} -2210 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2300 900 0 0 {name=MPT_GN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -2280 870 0 1 {name=l53 sig_type=std_logic lab=gn_sw}
C {lab_pin.sym} -2320 900 0 0 {name=l54 sig_type=std_logic lab=coarse}
C {lab_pin.sym} -2280 930 0 1 {name=l55 sig_type=std_logic lab=iref}
C {lab_pin.sym} -2280 900 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {gate switch} -2210 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 1200 0 0 {name=MNR_GN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -2280 1170 0 1 {name=l57 sig_type=std_logic lab=gn_sw}
C {lab_pin.sym} -2320 1200 0 0 {name=l58 sig_type=std_logic lab=coarse}
C {lab_pin.sym} -2280 1230 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2280 1200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {to vss in coarse} -2210 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1650 600 0 0 {name=MNT_CN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -1630 570 0 1 {name=l61 sig_type=std_logic lab=cn_sw}
C {lab_pin.sym} -1670 600 0 0 {name=l62 sig_type=std_logic lab=coarse_b}
C {lab_pin.sym} -1630 630 0 1 {name=l63 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -1630 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {gate switch, l 0.5u against leakage} -1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1650 900 0 0 {name=MPT_CN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -1630 870 0 1 {name=l65 sig_type=std_logic lab=cn_sw}
C {lab_pin.sym} -1670 900 0 0 {name=l66 sig_type=std_logic lab=coarse}
C {lab_pin.sym} -1630 930 0 1 {name=l67 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -1630 900 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {gate switch} -1560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1650 1200 0 0 {name=MNR_CN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -1630 1170 0 1 {name=l69 sig_type=std_logic lab=cn_sw}
C {lab_pin.sym} -1670 1200 0 0 {name=l70 sig_type=std_logic lab=coarse}
C {lab_pin.sym} -1630 1230 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1630 1200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {to vss in coarse} -1560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 600 0 0 {name=MNT_GP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -980 570 0 1 {name=l73 sig_type=std_logic lab=gp_sw}
C {lab_pin.sym} -1020 600 0 0 {name=l74 sig_type=std_logic lab=coarse_b}
C {lab_pin.sym} -980 630 0 1 {name=l75 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -980 600 0 1 {name=l76 sig_type=std_logic lab=vss}
T {gate switch, l 0.5u against leakage} -910 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 900 0 0 {name=MPT_GP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -980 870 0 1 {name=l77 sig_type=std_logic lab=gp_sw}
C {lab_pin.sym} -1020 900 0 0 {name=l78 sig_type=std_logic lab=coarse}
C {lab_pin.sym} -980 930 0 1 {name=l79 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -980 900 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {gate switch} -910 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 1200 0 0 {name=MPR_GP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -980 1170 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1020 1200 0 0 {name=l82 sig_type=std_logic lab=coarse_b}
C {lab_pin.sym} -980 1230 0 1 {name=l83 sig_type=std_logic lab=gp_sw}
C {lab_pin.sym} -980 1200 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {to vdd in coarse} -910 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 600 0 0 {name=MNT_CP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -330 570 0 1 {name=l85 sig_type=std_logic lab=cp_sw}
C {lab_pin.sym} -370 600 0 0 {name=l86 sig_type=std_logic lab=coarse_b}
C {lab_pin.sym} -330 630 0 1 {name=l87 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -330 600 0 1 {name=l88 sig_type=std_logic lab=vss}
T {gate switch, l 0.5u against leakage} -260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 900 0 0 {name=MPT_CP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -330 870 0 1 {name=l89 sig_type=std_logic lab=cp_sw}
C {lab_pin.sym} -370 900 0 0 {name=l90 sig_type=std_logic lab=coarse}
C {lab_pin.sym} -330 930 0 1 {name=l91 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -330 900 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {gate switch} -260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 1200 0 0 {name=MPR_CP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -330 1170 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -370 1200 0 0 {name=l94 sig_type=std_logic lab=coarse_b}
C {lab_pin.sym} -330 1230 0 1 {name=l95 sig_type=std_logic lab=cp_sw}
C {lab_pin.sym} -330 1200 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {to vdd in coarse} -260 1240 0 0 0.2 0.2 {}
T {group fast} 500 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=MPD_fast l=3u w=1.34u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.4556p ad=0.4556p ps=3.36u pd=3.36u}
C {lab_pin.sym} 620 -930 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -900 0 0 {name=l98 sig_type=std_logic lab=vbp_fast}
C {lab_pin.sym} 620 -870 0 1 {name=l99 sig_type=std_logic lab=vbp_fast}
C {lab_pin.sym} 620 -900 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {vbp diode, l 3u tracks the starving pmos} 690 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 -900 0 0 {name=CP_fast model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 -930 0 1 {name=l101 sig_type=std_logic lab=vbp_fast}
C {lab_pin.sym} 1250 -870 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {about 2 pF, line on the top plate} 1340 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=MNC_fast l=4u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.86p ad=1.86p ps=13.72u pd=13.72u}
C {lab_pin.sym} 620 -630 0 1 {name=l103 sig_type=std_logic lab=vbp_fast}
C {lab_pin.sym} 580 -600 0 0 {name=l104 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 620 -570 0 1 {name=l105 sig_type=std_logic lab=an_fast}
C {lab_pin.sym} 620 -600 0 1 {name=l106 sig_type=std_logic lab=vss}
T {cascode, low vdsat} 690 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MN_fast l=16u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.86p ad=1.86p ps=13.72u pd=13.72u}
C {lab_pin.sym} 620 -330 0 1 {name=l107 sig_type=std_logic lab=an_fast}
C {lab_pin.sym} 580 -300 0 0 {name=l108 sig_type=std_logic lab=iref}
C {lab_pin.sym} 620 -270 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l110 sig_type=std_logic lab=vss}
T {9 on in both ranges} 690 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -600 0 0 {name=MNSC_fast l=4u w=27u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.28p ad=5.28p ps=38.56u pd=38.56u}
C {lab_pin.sym} 1270 -630 0 1 {name=l111 sig_type=std_logic lab=vbp_fast}
C {lab_pin.sym} 1230 -600 0 0 {name=l112 sig_type=std_logic lab=cn_sw}
C {lab_pin.sym} 1270 -570 0 1 {name=l113 sig_type=std_logic lab=bn_fast}
C {lab_pin.sym} 1270 -600 0 1 {name=l114 sig_type=std_logic lab=vss}
T {switched cascode} 1340 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -300 0 0 {name=MNS_fast l=16u w=27u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.28p ad=5.28p ps=38.56u pd=38.56u}
C {lab_pin.sym} 1270 -330 0 1 {name=l115 sig_type=std_logic lab=bn_fast}
C {lab_pin.sym} 1230 -300 0 0 {name=l116 sig_type=std_logic lab=gn_sw}
C {lab_pin.sym} 1270 -270 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 -300 0 1 {name=l118 sig_type=std_logic lab=vss}
T {27 off in coarse} 1340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=MPU_fast l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1270 -30 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1230 0 0 0 {name=l120 sig_type=std_logic lab=coarse_b}
C {lab_pin.sym} 1270 30 0 1 {name=l121 sig_type=std_logic lab=bn_fast}
C {lab_pin.sym} 1270 0 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {bn to vdd in coarse, stops leakage} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP_fast l=8u w=4.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.93p ad=0.93p ps=8.72u pd=8.72u}
C {lab_pin.sym} 620 270 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l124 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 620 330 0 1 {name=l125 sig_type=std_logic lab=ap_fast}
C {lab_pin.sym} 620 300 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {9 on in both ranges} 690 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPC_fast l=2u w=4.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.93p ad=0.93p ps=8.72u pd=8.72u}
C {lab_pin.sym} 620 570 0 1 {name=l127 sig_type=std_logic lab=ap_fast}
C {lab_pin.sym} 580 600 0 0 {name=l128 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 630 0 1 {name=l129 sig_type=std_logic lab=vbn_fast}
C {lab_pin.sym} 620 600 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {cascode} 690 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 300 0 0 {name=MPS_fast l=8u w=13.5u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.64p ad=2.64p ps=24.56u pd=24.56u}
C {lab_pin.sym} 1270 270 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1230 300 0 0 {name=l132 sig_type=std_logic lab=gp_sw}
C {lab_pin.sym} 1270 330 0 1 {name=l133 sig_type=std_logic lab=bp_fast}
C {lab_pin.sym} 1270 300 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {27 off in coarse} 1340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 600 0 0 {name=MPSC_fast l=2u w=13.5u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.64p ad=2.64p ps=24.56u pd=24.56u}
C {lab_pin.sym} 1270 570 0 1 {name=l135 sig_type=std_logic lab=bp_fast}
C {lab_pin.sym} 1230 600 0 0 {name=l136 sig_type=std_logic lab=cp_sw}
C {lab_pin.sym} 1270 630 0 1 {name=l137 sig_type=std_logic lab=vbn_fast}
C {lab_pin.sym} 1270 600 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {switched cascode} 1340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MND_fast l=2.7u w=0.49u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1666p ad=0.1666p ps=1.66u pd=1.66u}
C {lab_pin.sym} 620 870 0 1 {name=l139 sig_type=std_logic lab=vbn_fast}
C {lab_pin.sym} 580 900 0 0 {name=l140 sig_type=std_logic lab=vbn_fast}
C {lab_pin.sym} 620 930 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=l142 sig_type=std_logic lab=vss}
T {vbn diode, l 2.7u tracks the starving nmos} 690 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 900 0 0 {name=CN_fast model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 870 0 1 {name=l143 sig_type=std_logic lab=vbn_fast}
C {lab_pin.sym} 1250 930 0 1 {name=l144 sig_type=std_logic lab=vss}
T {about 2 pF, line on the top plate} 1340 940 0 0 0.2 0.2 {}
T {group off} 2200 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -900 0 0 {name=MPD_off l=3u w=1.34u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.4556p ad=0.4556p ps=3.36u pd=3.36u}
C {lab_pin.sym} 2320 -930 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -900 0 0 {name=l146 sig_type=std_logic lab=vbp_off}
C {lab_pin.sym} 2320 -870 0 1 {name=l147 sig_type=std_logic lab=vbp_off}
C {lab_pin.sym} 2320 -900 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {vbp diode, l 3u tracks the starving pmos} 2390 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2950 -900 0 0 {name=CP_off model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2950 -930 0 1 {name=l149 sig_type=std_logic lab=vbp_off}
C {lab_pin.sym} 2950 -870 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {about 2 pF, line on the top plate} 3040 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -600 0 0 {name=MNC_off l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 -630 0 1 {name=l151 sig_type=std_logic lab=vbp_off}
C {lab_pin.sym} 2280 -600 0 0 {name=l152 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2320 -570 0 1 {name=l153 sig_type=std_logic lab=an_off}
C {lab_pin.sym} 2320 -600 0 1 {name=l154 sig_type=std_logic lab=vss}
T {cascode, low vdsat} 2390 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=MN_off l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 -330 0 1 {name=l155 sig_type=std_logic lab=an_off}
C {lab_pin.sym} 2280 -300 0 0 {name=l156 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2320 -270 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -300 0 1 {name=l158 sig_type=std_logic lab=vss}
T {1 on in both ranges} 2390 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -600 0 0 {name=MNSC_off l=4u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.72p ad=0.72p ps=5.44u pd=5.44u}
C {lab_pin.sym} 2970 -630 0 1 {name=l159 sig_type=std_logic lab=vbp_off}
C {lab_pin.sym} 2930 -600 0 0 {name=l160 sig_type=std_logic lab=cn_sw}
C {lab_pin.sym} 2970 -570 0 1 {name=l161 sig_type=std_logic lab=bn_off}
C {lab_pin.sym} 2970 -600 0 1 {name=l162 sig_type=std_logic lab=vss}
T {switched cascode} 3040 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -300 0 0 {name=MNS_off l=16u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.72p ad=0.72p ps=5.44u pd=5.44u}
C {lab_pin.sym} 2970 -330 0 1 {name=l163 sig_type=std_logic lab=bn_off}
C {lab_pin.sym} 2930 -300 0 0 {name=l164 sig_type=std_logic lab=gn_sw}
C {lab_pin.sym} 2970 -270 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2970 -300 0 1 {name=l166 sig_type=std_logic lab=vss}
T {3 off in coarse} 3040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 0 0 0 {name=MPU_off l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2970 -30 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2930 0 0 0 {name=l168 sig_type=std_logic lab=coarse_b}
C {lab_pin.sym} 2970 30 0 1 {name=l169 sig_type=std_logic lab=bn_off}
C {lab_pin.sym} 2970 0 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {bn to vdd in coarse, stops leakage} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=MP_off l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 270 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 300 0 0 {name=l172 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2320 330 0 1 {name=l173 sig_type=std_logic lab=ap_off}
C {lab_pin.sym} 2320 300 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {1 on in both ranges} 2390 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 600 0 0 {name=MPC_off l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 570 0 1 {name=l175 sig_type=std_logic lab=ap_off}
C {lab_pin.sym} 2280 600 0 0 {name=l176 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2320 630 0 1 {name=l177 sig_type=std_logic lab=vbn_off}
C {lab_pin.sym} 2320 600 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {cascode} 2390 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 300 0 0 {name=MPS_off l=8u w=1.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.36p ad=0.36p ps=3.44u pd=3.44u}
C {lab_pin.sym} 2970 270 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2930 300 0 0 {name=l180 sig_type=std_logic lab=gp_sw}
C {lab_pin.sym} 2970 330 0 1 {name=l181 sig_type=std_logic lab=bp_off}
C {lab_pin.sym} 2970 300 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {3 off in coarse} 3040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 600 0 0 {name=MPSC_off l=2u w=1.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.36p ad=0.36p ps=3.44u pd=3.44u}
C {lab_pin.sym} 2970 570 0 1 {name=l183 sig_type=std_logic lab=bp_off}
C {lab_pin.sym} 2930 600 0 0 {name=l184 sig_type=std_logic lab=cp_sw}
C {lab_pin.sym} 2970 630 0 1 {name=l185 sig_type=std_logic lab=vbn_off}
C {lab_pin.sym} 2970 600 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {switched cascode} 3040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 900 0 0 {name=MND_off l=2.7u w=0.49u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1666p ad=0.1666p ps=1.66u pd=1.66u}
C {lab_pin.sym} 2320 870 0 1 {name=l187 sig_type=std_logic lab=vbn_off}
C {lab_pin.sym} 2280 900 0 0 {name=l188 sig_type=std_logic lab=vbn_off}
C {lab_pin.sym} 2320 930 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 900 0 1 {name=l190 sig_type=std_logic lab=vss}
T {vbn diode, l 2.7u tracks the starving nmos} 2390 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2950 900 0 0 {name=CN_off model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2950 870 0 1 {name=l191 sig_type=std_logic lab=vbn_off}
C {lab_pin.sym} 2950 930 0 1 {name=l192 sig_type=std_logic lab=vss}
T {about 2 pF, line on the top plate} 3040 940 0 0 0.2 0.2 {}
T {group 80} 3900 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -900 0 0 {name=MPD_80 l=3u w=1.34u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.4556p ad=0.4556p ps=3.36u pd=3.36u}
C {lab_pin.sym} 4020 -930 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 -900 0 0 {name=l194 sig_type=std_logic lab=vbp_80}
C {lab_pin.sym} 4020 -870 0 1 {name=l195 sig_type=std_logic lab=vbp_80}
C {lab_pin.sym} 4020 -900 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {vbp diode, l 3u tracks the starving pmos} 4090 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4650 -900 0 0 {name=CP_80 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 4650 -930 0 1 {name=l197 sig_type=std_logic lab=vbp_80}
C {lab_pin.sym} 4650 -870 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {about 2 pF, line on the top plate} 4740 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -600 0 0 {name=MNC_80 l=4u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.72p ad=0.72p ps=5.44u pd=5.44u}
C {lab_pin.sym} 4020 -630 0 1 {name=l199 sig_type=std_logic lab=vbp_80}
C {lab_pin.sym} 3980 -600 0 0 {name=l200 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 4020 -570 0 1 {name=l201 sig_type=std_logic lab=an_80}
C {lab_pin.sym} 4020 -600 0 1 {name=l202 sig_type=std_logic lab=vss}
T {cascode, low vdsat} 4090 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -300 0 0 {name=MN_80 l=16u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.72p ad=0.72p ps=5.44u pd=5.44u}
C {lab_pin.sym} 4020 -330 0 1 {name=l203 sig_type=std_logic lab=an_80}
C {lab_pin.sym} 3980 -300 0 0 {name=l204 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4020 -270 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 -300 0 1 {name=l206 sig_type=std_logic lab=vss}
T {3 on in both ranges} 4090 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4650 -600 0 0 {name=MNSC_80 l=4u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.86p ad=1.86p ps=13.72u pd=13.72u}
C {lab_pin.sym} 4670 -630 0 1 {name=l207 sig_type=std_logic lab=vbp_80}
C {lab_pin.sym} 4630 -600 0 0 {name=l208 sig_type=std_logic lab=cn_sw}
C {lab_pin.sym} 4670 -570 0 1 {name=l209 sig_type=std_logic lab=bn_80}
C {lab_pin.sym} 4670 -600 0 1 {name=l210 sig_type=std_logic lab=vss}
T {switched cascode} 4740 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4650 -300 0 0 {name=MNS_80 l=16u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.86p ad=1.86p ps=13.72u pd=13.72u}
C {lab_pin.sym} 4670 -330 0 1 {name=l211 sig_type=std_logic lab=bn_80}
C {lab_pin.sym} 4630 -300 0 0 {name=l212 sig_type=std_logic lab=gn_sw}
C {lab_pin.sym} 4670 -270 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4670 -300 0 1 {name=l214 sig_type=std_logic lab=vss}
T {9 off in coarse} 4740 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4650 0 0 0 {name=MPU_80 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 4670 -30 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4630 0 0 0 {name=l216 sig_type=std_logic lab=coarse_b}
C {lab_pin.sym} 4670 30 0 1 {name=l217 sig_type=std_logic lab=bn_80}
C {lab_pin.sym} 4670 0 0 1 {name=l218 sig_type=std_logic lab=vdd}
T {bn to vdd in coarse, stops leakage} 4740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 300 0 0 {name=MP_80 l=8u w=1.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.36p ad=0.36p ps=3.44u pd=3.44u}
C {lab_pin.sym} 4020 270 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 300 0 0 {name=l220 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 4020 330 0 1 {name=l221 sig_type=std_logic lab=ap_80}
C {lab_pin.sym} 4020 300 0 1 {name=l222 sig_type=std_logic lab=vdd}
T {3 on in both ranges} 4090 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 600 0 0 {name=MPC_80 l=2u w=1.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.36p ad=0.36p ps=3.44u pd=3.44u}
C {lab_pin.sym} 4020 570 0 1 {name=l223 sig_type=std_logic lab=ap_80}
C {lab_pin.sym} 3980 600 0 0 {name=l224 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 4020 630 0 1 {name=l225 sig_type=std_logic lab=vbn_80}
C {lab_pin.sym} 4020 600 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {cascode} 4090 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4650 300 0 0 {name=MPS_80 l=8u w=4.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.93p ad=0.93p ps=8.72u pd=8.72u}
C {lab_pin.sym} 4670 270 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4630 300 0 0 {name=l228 sig_type=std_logic lab=gp_sw}
C {lab_pin.sym} 4670 330 0 1 {name=l229 sig_type=std_logic lab=bp_80}
C {lab_pin.sym} 4670 300 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {9 off in coarse} 4740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4650 600 0 0 {name=MPSC_80 l=2u w=4.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.93p ad=0.93p ps=8.72u pd=8.72u}
C {lab_pin.sym} 4670 570 0 1 {name=l231 sig_type=std_logic lab=bp_80}
C {lab_pin.sym} 4630 600 0 0 {name=l232 sig_type=std_logic lab=cp_sw}
C {lab_pin.sym} 4670 630 0 1 {name=l233 sig_type=std_logic lab=vbn_80}
C {lab_pin.sym} 4670 600 0 1 {name=l234 sig_type=std_logic lab=vdd}
T {switched cascode} 4740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 900 0 0 {name=MND_80 l=2.7u w=0.49u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1666p ad=0.1666p ps=1.66u pd=1.66u}
C {lab_pin.sym} 4020 870 0 1 {name=l235 sig_type=std_logic lab=vbn_80}
C {lab_pin.sym} 3980 900 0 0 {name=l236 sig_type=std_logic lab=vbn_80}
C {lab_pin.sym} 4020 930 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 900 0 1 {name=l238 sig_type=std_logic lab=vss}
T {vbn diode, l 2.7u tracks the starving nmos} 4090 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4650 900 0 0 {name=CN_80 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 4650 870 0 1 {name=l239 sig_type=std_logic lab=vbn_80}
C {lab_pin.sym} 4650 930 0 1 {name=l240 sig_type=std_logic lab=vss}
T {about 2 pF, line on the top plate} 4740 940 0 0 0.2 0.2 {}
T {group 20} 5600 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -900 0 0 {name=MPD_20 l=3u w=1.34u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.4556p ad=0.4556p ps=3.36u pd=3.36u}
C {lab_pin.sym} 5720 -930 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5680 -900 0 0 {name=l242 sig_type=std_logic lab=vbp_20}
C {lab_pin.sym} 5720 -870 0 1 {name=l243 sig_type=std_logic lab=vbp_20}
C {lab_pin.sym} 5720 -900 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {vbp diode, l 3u tracks the starving pmos} 5790 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6350 -900 0 0 {name=CP_20 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 6350 -930 0 1 {name=l245 sig_type=std_logic lab=vbp_20}
C {lab_pin.sym} 6350 -870 0 1 {name=l246 sig_type=std_logic lab=vdd}
T {about 2 pF, line on the top plate} 6440 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -600 0 0 {name=MNC_20 l=4u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.44p ad=1.14p ps=10.88u pd=8.28u}
C {lab_pin.sym} 5720 -630 0 1 {name=l247 sig_type=std_logic lab=vbp_20}
C {lab_pin.sym} 5680 -600 0 0 {name=l248 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 5720 -570 0 1 {name=l249 sig_type=std_logic lab=an_20}
C {lab_pin.sym} 5720 -600 0 1 {name=l250 sig_type=std_logic lab=vss}
T {cascode, low vdsat} 5790 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -300 0 0 {name=MN_20 l=16u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.44p ad=1.14p ps=10.88u pd=8.28u}
C {lab_pin.sym} 5720 -330 0 1 {name=l251 sig_type=std_logic lab=an_20}
C {lab_pin.sym} 5680 -300 0 0 {name=l252 sig_type=std_logic lab=iref}
C {lab_pin.sym} 5720 -270 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5720 -300 0 1 {name=l254 sig_type=std_logic lab=vss}
T {6 on in both ranges} 5790 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6350 -600 0 0 {name=MNSC_20 l=4u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.72p ad=3.42p ps=27.44u pd=24.84u}
C {lab_pin.sym} 6370 -630 0 1 {name=l255 sig_type=std_logic lab=vbp_20}
C {lab_pin.sym} 6330 -600 0 0 {name=l256 sig_type=std_logic lab=cn_sw}
C {lab_pin.sym} 6370 -570 0 1 {name=l257 sig_type=std_logic lab=bn_20}
C {lab_pin.sym} 6370 -600 0 1 {name=l258 sig_type=std_logic lab=vss}
T {switched cascode} 6440 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6350 -300 0 0 {name=MNS_20 l=16u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.72p ad=3.42p ps=27.44u pd=24.84u}
C {lab_pin.sym} 6370 -330 0 1 {name=l259 sig_type=std_logic lab=bn_20}
C {lab_pin.sym} 6330 -300 0 0 {name=l260 sig_type=std_logic lab=gn_sw}
C {lab_pin.sym} 6370 -270 0 1 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6370 -300 0 1 {name=l262 sig_type=std_logic lab=vss}
T {18 off in coarse} 6440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6350 0 0 0 {name=MPU_20 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 6370 -30 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6330 0 0 0 {name=l264 sig_type=std_logic lab=coarse_b}
C {lab_pin.sym} 6370 30 0 1 {name=l265 sig_type=std_logic lab=bn_20}
C {lab_pin.sym} 6370 0 0 1 {name=l266 sig_type=std_logic lab=vdd}
T {bn to vdd in coarse, stops leakage} 6440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 300 0 0 {name=MP_20 l=8u w=3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.72p ad=0.57p ps=6.88u pd=5.28u}
C {lab_pin.sym} 5720 270 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5680 300 0 0 {name=l268 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 5720 330 0 1 {name=l269 sig_type=std_logic lab=ap_20}
C {lab_pin.sym} 5720 300 0 1 {name=l270 sig_type=std_logic lab=vdd}
T {6 on in both ranges} 5790 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 600 0 0 {name=MPC_20 l=2u w=3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.72p ad=0.57p ps=6.88u pd=5.28u}
C {lab_pin.sym} 5720 570 0 1 {name=l271 sig_type=std_logic lab=ap_20}
C {lab_pin.sym} 5680 600 0 0 {name=l272 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 5720 630 0 1 {name=l273 sig_type=std_logic lab=vbn_20}
C {lab_pin.sym} 5720 600 0 1 {name=l274 sig_type=std_logic lab=vdd}
T {cascode} 5790 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6350 300 0 0 {name=MPS_20 l=8u w=9u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.86p ad=1.71p ps=17.44u pd=15.84u}
C {lab_pin.sym} 6370 270 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6330 300 0 0 {name=l276 sig_type=std_logic lab=gp_sw}
C {lab_pin.sym} 6370 330 0 1 {name=l277 sig_type=std_logic lab=bp_20}
C {lab_pin.sym} 6370 300 0 1 {name=l278 sig_type=std_logic lab=vdd}
T {18 off in coarse} 6440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6350 600 0 0 {name=MPSC_20 l=2u w=9u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.86p ad=1.71p ps=17.44u pd=15.84u}
C {lab_pin.sym} 6370 570 0 1 {name=l279 sig_type=std_logic lab=bp_20}
C {lab_pin.sym} 6330 600 0 0 {name=l280 sig_type=std_logic lab=cp_sw}
C {lab_pin.sym} 6370 630 0 1 {name=l281 sig_type=std_logic lab=vbn_20}
C {lab_pin.sym} 6370 600 0 1 {name=l282 sig_type=std_logic lab=vdd}
T {switched cascode} 6440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 900 0 0 {name=MND_20 l=2.7u w=0.49u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1666p ad=0.1666p ps=1.66u pd=1.66u}
C {lab_pin.sym} 5720 870 0 1 {name=l283 sig_type=std_logic lab=vbn_20}
C {lab_pin.sym} 5680 900 0 0 {name=l284 sig_type=std_logic lab=vbn_20}
C {lab_pin.sym} 5720 930 0 1 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5720 900 0 1 {name=l286 sig_type=std_logic lab=vss}
T {vbn diode, l 2.7u tracks the starving nmos} 5790 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6350 900 0 0 {name=CN_20 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 6350 870 0 1 {name=l287 sig_type=std_logic lab=vbn_20}
C {lab_pin.sym} 6350 930 0 1 {name=l288 sig_type=std_logic lab=vss}
T {about 2 pF, line on the top plate} 6440 940 0 0 0.2 0.2 {}
