v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 0 0 0 {name=p1 lab=VREG}
C {iopin.sym} -800 100 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 200 0 0 {name=p3 lab=EN}
C {opin.sym} -800 300 0 0 {name=p4 lab=IREF}
C {opin.sym} -800 400 0 0 {name=p5 lab=IDET}
T {PTAT CORE} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MA1 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=casc}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VREG}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=gatep}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VREG}
T {two units, 40 uA core branch} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MA2 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 420 -170 0 0 {name=l5 lab=casc}
C {lab_pin.sym} 420 -230 0 0 {name=l6 lab=VREG}
C {lab_pin.sym} 380 -200 0 0 {name=l7 lab=gatep}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VREG}
T {core unit} 440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MB1 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 820 -170 0 0 {name=l9 lab=gatep}
C {lab_pin.sym} 820 -230 0 0 {name=l10 lab=VREG}
C {lab_pin.sym} 780 -200 0 0 {name=l11 lab=gatep}
C {lab_pin.sym} 820 -200 0 0 {name=l12 lab=VREG}
T {diode side, two units} 840 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MB2 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 1220 -170 0 0 {name=l13 lab=gatep}
C {lab_pin.sym} 1220 -230 0 0 {name=l14 lab=VREG}
C {lab_pin.sym} 1180 -200 0 0 {name=l15 lab=gatep}
C {lab_pin.sym} 1220 -200 0 0 {name=l16 lab=VREG}
T {diode unit} 1240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNA l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=casc}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=base}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=casc}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {w=40u for low VGS at -40 C} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNB l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 820 170 0 0 {name=l21 lab=gatep}
C {lab_pin.sym} 820 230 0 0 {name=l22 lab=collb}
C {lab_pin.sym} 780 200 0 0 {name=l23 lab=casc}
C {lab_pin.sym} 820 200 0 0 {name=l24 lab=VSS}
T {cascode, holds the 8x collector near one VBE} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 0 {name=l25 lab=base}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=base}
C {lab_pin.sym} 20 630 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l28 lab=VSS}
T {unit of the 8:1 pair} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 570 0 0 {name=l29 lab=collb}
C {lab_pin.sym} 780 600 0 0 {name=l30 lab=base}
C {lab_pin.sym} 820 630 0 0 {name=l31 lab=emitb}
C {lab_pin.sym} 820 600 0 0 {name=l32 lab=VSS}
T {8 units for 54 mV dVBE} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 570 0 0 {name=l33 lab=collb}
C {lab_pin.sym} 1180 600 0 0 {name=l34 lab=base}
C {lab_pin.sym} 1220 630 0 0 {name=l35 lab=emitb}
C {lab_pin.sym} 1220 600 0 0 {name=l36 lab=VSS}
T {8x unit} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 570 0 0 {name=l37 lab=collb}
C {lab_pin.sym} 1580 600 0 0 {name=l38 lab=base}
C {lab_pin.sym} 1620 630 0 0 {name=l39 lab=emitb}
C {lab_pin.sym} 1620 600 0 0 {name=l40 lab=VSS}
T {8x unit} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 570 0 0 {name=l41 lab=collb}
C {lab_pin.sym} 1980 600 0 0 {name=l42 lab=base}
C {lab_pin.sym} 2020 630 0 0 {name=l43 lab=emitb}
C {lab_pin.sym} 2020 600 0 0 {name=l44 lab=VSS}
T {8x unit} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 600 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 570 0 0 {name=l45 lab=collb}
C {lab_pin.sym} 2380 600 0 0 {name=l46 lab=base}
C {lab_pin.sym} 2420 630 0 0 {name=l47 lab=emitb}
C {lab_pin.sym} 2420 600 0 0 {name=l48 lab=VSS}
T {8x unit} 2440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 600 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 570 0 0 {name=l49 lab=collb}
C {lab_pin.sym} 2780 600 0 0 {name=l50 lab=base}
C {lab_pin.sym} 2820 630 0 0 {name=l51 lab=emitb}
C {lab_pin.sym} 2820 600 0 0 {name=l52 lab=VSS}
T {8x unit} 2840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 600 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 570 0 0 {name=l53 lab=collb}
C {lab_pin.sym} 3180 600 0 0 {name=l54 lab=base}
C {lab_pin.sym} 3220 630 0 0 {name=l55 lab=emitb}
C {lab_pin.sym} 3220 600 0 0 {name=l56 lab=VSS}
T {8x unit} 3240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 600 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 570 0 0 {name=l57 lab=collb}
C {lab_pin.sym} 3580 600 0 0 {name=l58 lab=base}
C {lab_pin.sym} 3620 630 0 0 {name=l59 lab=emitb}
C {lab_pin.sym} 3620 600 0 0 {name=l60 lab=VSS}
T {8x unit} 3640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=R1 w=2u l=10.5u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 800 970 0 0 {name=l61 lab=emitb}
C {lab_pin.sym} 800 1030 0 0 {name=l62 lab=VSS}
T {1.4 kohm for 40 uA per branch} 840 940 0 0 0.2 0.2 {}
T {OUTPUT MIRRORS} 0 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=MR1 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 20 1730 0 0 {name=l63 lab=iref_mirror}
C {lab_pin.sym} 20 1670 0 0 {name=l64 lab=VREG}
C {lab_pin.sym} -20 1700 0 0 {name=l65 lab=gatep}
C {lab_pin.sym} 20 1700 0 0 {name=l66 lab=VREG}
T {15 units for 0.3 mA, l=4u for output resistance} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1700 0 0 {name=MR2 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 420 1730 0 0 {name=l67 lab=iref_mirror}
C {lab_pin.sym} 420 1670 0 0 {name=l68 lab=VREG}
C {lab_pin.sym} 380 1700 0 0 {name=l69 lab=gatep}
C {lab_pin.sym} 420 1700 0 0 {name=l70 lab=VREG}
T {IREF unit} 440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1700 0 0 {name=MR3 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 820 1730 0 0 {name=l71 lab=iref_mirror}
C {lab_pin.sym} 820 1670 0 0 {name=l72 lab=VREG}
C {lab_pin.sym} 780 1700 0 0 {name=l73 lab=gatep}
C {lab_pin.sym} 820 1700 0 0 {name=l74 lab=VREG}
T {IREF unit} 840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1700 0 0 {name=MR4 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 1220 1730 0 0 {name=l75 lab=iref_mirror}
C {lab_pin.sym} 1220 1670 0 0 {name=l76 lab=VREG}
C {lab_pin.sym} 1180 1700 0 0 {name=l77 lab=gatep}
C {lab_pin.sym} 1220 1700 0 0 {name=l78 lab=VREG}
T {IREF unit} 1240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1700 0 0 {name=MR5 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 1620 1730 0 0 {name=l79 lab=iref_mirror}
C {lab_pin.sym} 1620 1670 0 0 {name=l80 lab=VREG}
C {lab_pin.sym} 1580 1700 0 0 {name=l81 lab=gatep}
C {lab_pin.sym} 1620 1700 0 0 {name=l82 lab=VREG}
T {IREF unit} 1640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1700 0 0 {name=MR6 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 2020 1730 0 0 {name=l83 lab=iref_mirror}
C {lab_pin.sym} 2020 1670 0 0 {name=l84 lab=VREG}
C {lab_pin.sym} 1980 1700 0 0 {name=l85 lab=gatep}
C {lab_pin.sym} 2020 1700 0 0 {name=l86 lab=VREG}
T {IREF unit} 2040 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1700 0 0 {name=MR7 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 2420 1730 0 0 {name=l87 lab=iref_mirror}
C {lab_pin.sym} 2420 1670 0 0 {name=l88 lab=VREG}
C {lab_pin.sym} 2380 1700 0 0 {name=l89 lab=gatep}
C {lab_pin.sym} 2420 1700 0 0 {name=l90 lab=VREG}
T {IREF unit} 2440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1700 0 0 {name=MR8 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 2820 1730 0 0 {name=l91 lab=iref_mirror}
C {lab_pin.sym} 2820 1670 0 0 {name=l92 lab=VREG}
C {lab_pin.sym} 2780 1700 0 0 {name=l93 lab=gatep}
C {lab_pin.sym} 2820 1700 0 0 {name=l94 lab=VREG}
T {IREF unit} 2840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1700 0 0 {name=MR9 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 3220 1730 0 0 {name=l95 lab=iref_mirror}
C {lab_pin.sym} 3220 1670 0 0 {name=l96 lab=VREG}
C {lab_pin.sym} 3180 1700 0 0 {name=l97 lab=gatep}
C {lab_pin.sym} 3220 1700 0 0 {name=l98 lab=VREG}
T {IREF unit} 3240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1700 0 0 {name=MR10 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 3620 1730 0 0 {name=l99 lab=iref_mirror}
C {lab_pin.sym} 3620 1670 0 0 {name=l100 lab=VREG}
C {lab_pin.sym} 3580 1700 0 0 {name=l101 lab=gatep}
C {lab_pin.sym} 3620 1700 0 0 {name=l102 lab=VREG}
T {IREF unit} 3640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1700 0 0 {name=MR11 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 4020 1730 0 0 {name=l103 lab=iref_mirror}
C {lab_pin.sym} 4020 1670 0 0 {name=l104 lab=VREG}
C {lab_pin.sym} 3980 1700 0 0 {name=l105 lab=gatep}
C {lab_pin.sym} 4020 1700 0 0 {name=l106 lab=VREG}
T {IREF unit} 4040 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 1700 0 0 {name=MR12 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 4420 1730 0 0 {name=l107 lab=iref_mirror}
C {lab_pin.sym} 4420 1670 0 0 {name=l108 lab=VREG}
C {lab_pin.sym} 4380 1700 0 0 {name=l109 lab=gatep}
C {lab_pin.sym} 4420 1700 0 0 {name=l110 lab=VREG}
T {IREF unit} 4440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 1700 0 0 {name=MR13 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 4820 1730 0 0 {name=l111 lab=iref_mirror}
C {lab_pin.sym} 4820 1670 0 0 {name=l112 lab=VREG}
C {lab_pin.sym} 4780 1700 0 0 {name=l113 lab=gatep}
C {lab_pin.sym} 4820 1700 0 0 {name=l114 lab=VREG}
T {IREF unit} 4840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 1700 0 0 {name=MR14 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 5220 1730 0 0 {name=l115 lab=iref_mirror}
C {lab_pin.sym} 5220 1670 0 0 {name=l116 lab=VREG}
C {lab_pin.sym} 5180 1700 0 0 {name=l117 lab=gatep}
C {lab_pin.sym} 5220 1700 0 0 {name=l118 lab=VREG}
T {IREF unit} 5240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 1700 0 0 {name=MR15 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 5620 1730 0 0 {name=l119 lab=iref_mirror}
C {lab_pin.sym} 5620 1670 0 0 {name=l120 lab=VREG}
C {lab_pin.sym} 5580 1700 0 0 {name=l121 lab=gatep}
C {lab_pin.sym} 5620 1700 0 0 {name=l122 lab=VREG}
T {IREF unit} 5640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MD1 l=4u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.8p ad=60.8p ps=366.68u pd=326.08u}
C {lab_pin.sym} 20 2130 0 0 {name=l123 lab=IDET}
C {lab_pin.sym} 20 2070 0 0 {name=l124 lab=VREG}
C {lab_pin.sym} -20 2100 0 0 {name=l125 lab=gatep}
C {lab_pin.sym} 20 2100 0 0 {name=l126 lab=VREG}
T {one unit for 20 uA, w=320u for 0.2 V headroom} 40 2040 0 0 0.2 0.2 {}
T {START-UP} 0 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=MS1 l=4u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=7.6p ps=81.36u pd=40.76u}
C {lab_pin.sym} 20 2830 0 0 {name=l127 lab=run}
C {lab_pin.sym} 20 2770 0 0 {name=l128 lab=VREG}
C {lab_pin.sym} -20 2800 0 0 {name=l129 lab=gatep}
C {lab_pin.sym} 20 2800 0 0 {name=l130 lab=VREG}
T {1/8 unit copy of the cell current} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2800 0 0 {name=MS2 l=50u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 2770 0 0 {name=l131 lab=run}
C {lab_pin.sym} 420 2830 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 380 2800 0 0 {name=l133 lab=VREG}
C {lab_pin.sym} 420 2800 0 0 {name=l134 lab=VSS}
T {l=50u sink, below 1 uA} 440 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2800 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 2830 0 0 {name=l135 lab=casc}
C {lab_pin.sym} 820 2770 0 0 {name=l136 lab=VREG}
C {lab_pin.sym} 780 2800 0 0 {name=l137 lab=run}
C {lab_pin.sym} 820 2800 0 0 {name=l138 lab=VREG}
T {kick into the diode stack while run is low} 840 2740 0 0 0.2 0.2 {}
T {ENABLE} 0 3200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3500 0 0 {name=ME1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 3530 0 0 {name=l139 lab=gatep}
C {lab_pin.sym} 20 3470 0 0 {name=l140 lab=VREG}
C {lab_pin.sym} -20 3500 0 0 {name=l141 lab=EN}
C {lab_pin.sym} 20 3500 0 0 {name=l142 lab=VREG}
T {lifts the mirror gate while EN is low} 40 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3500 0 0 {name=ME2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 3530 0 0 {name=l143 lab=run}
C {lab_pin.sym} 420 3470 0 0 {name=l144 lab=VREG}
C {lab_pin.sym} 380 3500 0 0 {name=l145 lab=EN}
C {lab_pin.sym} 420 3500 0 0 {name=l146 lab=VREG}
T {holds the kick off while EN is low} 440 3440 0 0 0.2 0.2 {}
C {ipin.sym} -800 500 0 0 {name=p6 lab=GAINB}
T {GAIN GATE} 0 3800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4100 0 0 {name=MG l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 20 4070 0 0 {name=mg_0 lab=iref_mirror}
C {lab_pin.sym} -20 4100 0 0 {name=mg_1 lab=gate_gain}
C {lab_pin.sym} 20 4130 0 0 {name=mg_2 lab=IREF}
C {lab_pin.sym} 20 4100 0 0 {name=mg_3 lab=VREG}
T {IREF switch, 90 mV drop at 0.3 mA} 40 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 4100 0 0 {name=MGD l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 4070 0 0 {name=mgd_0 lab=IREF}
C {lab_pin.sym} 380 4100 0 0 {name=mgd_1 lab=gate_gain}
C {lab_pin.sym} 420 4130 0 0 {name=mgd_2 lab=VSS}
C {lab_pin.sym} 420 4100 0 0 {name=mgd_3 lab=VSS}
T {holds the helper off in low gain} 440 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 4100 0 0 {name=RGG model=rhigh w=1e-6 l=110e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 800 4070 0 0 {name=rgg_0 lab=GAINB}
C {lab_pin.sym} 800 4130 0 0 {name=rgg_1 lab=gate_gain}
T {150 kohm} 820 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 4100 0 0 {name=CGG model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 4070 0 0 {name=cgg_0 lab=gate_gain}
C {lab_pin.sym} 1100 4130 0 0 {name=cgg_1 lab=VSS}
T {4 pF, 600 ns ramp so the rail rides the load step} 1120 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 4100 0 0 {name=MGS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 4070 0 0 {name=mgs_0 lab=iref_mirror}
C {lab_pin.sym} 1380 4100 0 0 {name=mgs_1 lab=gate_gain}
C {lab_pin.sym} 1420 4130 0 0 {name=mgs_2 lab=VSS}
C {lab_pin.sym} 1420 4100 0 0 {name=mgs_3 lab=VSS}
T {steers the mirror to ground in low gain; weak, so the current moves over the ramp and the rail sees no step} 1440 4040 0 0 0.2 0.2 {}
