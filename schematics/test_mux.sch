v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MND l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 20 -30 0 0 {name=p1 lab=DET}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=TEST}
C {lab_pin.sym} 20 30 0 0 {name=p3 lab=MID}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=VSS}
T {DET gate, with MPD about 60 ohm mid-rail} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPD l=0.45u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 320 30 0 0 {name=p5 lab=DET}
C {lab_pin.sym} 280 0 0 0 {name=p6 lab=TESTB}
C {lab_pin.sym} 320 -30 0 0 {name=p7 lab=MID}
C {lab_pin.sym} 320 0 0 0 {name=p8 lab=VDD}
T {twice the NMOS width for the weaker PMOS} 350 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNR l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 620 -30 0 0 {name=p9 lab=REP}
C {lab_pin.sym} 580 0 0 0 {name=p10 lab=TESTB}
C {lab_pin.sym} 620 30 0 0 {name=p11 lab=MID}
C {lab_pin.sym} 620 0 0 0 {name=p12 lab=VSS}
T {REP gate, same as MND} 650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPR l=0.45u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 920 30 0 0 {name=p13 lab=REP}
C {lab_pin.sym} 880 0 0 0 {name=p14 lab=TEST}
C {lab_pin.sym} 920 -30 0 0 {name=p15 lab=MID}
C {lab_pin.sym} 920 0 0 0 {name=p16 lab=VDD}
T {same as MPD} 950 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNE l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 20 270 0 0 {name=p17 lab=MID}
C {lab_pin.sym} -20 300 0 0 {name=p18 lab=EN}
C {lab_pin.sym} 20 330 0 0 {name=p19 lab=ATEST}
C {lab_pin.sym} 20 300 0 0 {name=p20 lab=VSS}
T {EN gate, same size as the TEST pair} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MPE l=0.45u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 320 330 0 0 {name=p21 lab=MID}
C {lab_pin.sym} 280 300 0 0 {name=p22 lab=ENB}
C {lab_pin.sym} 320 270 0 0 {name=p23 lab=ATEST}
C {lab_pin.sym} 320 300 0 0 {name=p24 lab=VDD}
T {same as MPD} 350 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MPIT l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 330 0 0 {name=p25 lab=TESTB}
C {lab_pin.sym} 580 300 0 0 {name=p26 lab=TEST}
C {lab_pin.sym} 620 270 0 0 {name=p27 lab=VDD}
C {lab_pin.sym} 620 300 0 0 {name=p28 lab=VDD}
T {TEST inverter} 650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MNIT l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 570 0 0 {name=p29 lab=TESTB}
C {lab_pin.sym} 580 600 0 0 {name=p30 lab=TEST}
C {lab_pin.sym} 620 630 0 0 {name=p31 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=p32 lab=VSS}
T {TEST inverter} 650 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MPIE l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 330 0 0 {name=p33 lab=ENB}
C {lab_pin.sym} 880 300 0 0 {name=p34 lab=EN}
C {lab_pin.sym} 920 270 0 0 {name=p35 lab=VDD}
C {lab_pin.sym} 920 300 0 0 {name=p36 lab=VDD}
T {EN inverter} 950 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MNIE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 570 0 0 {name=p37 lab=ENB}
C {lab_pin.sym} 880 600 0 0 {name=p38 lab=EN}
C {lab_pin.sym} 920 630 0 0 {name=p39 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=p40 lab=VSS}
T {EN inverter} 950 540 0 0 0.2 0.2 {}
C {iopin.sym} 1300 -300 0 0 {name=p41 lab=VDD}
C {iopin.sym} 1300 -200 0 0 {name=p42 lab=VSS}
C {ipin.sym} 1300 -100 0 0 {name=p43 lab=EN}
C {ipin.sym} 1300 0 0 0 {name=p44 lab=TEST}
C {ipin.sym} 1300 100 0 0 {name=p45 lab=DET}
C {ipin.sym} 1300 200 0 0 {name=p46 lab=REP}
C {opin.sym} 1300 300 0 0 {name=p47 lab=ATEST}
T {OFF-STATE CLAMPS} 0 850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MCD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 970 0 0 {name=p60 lab=DET}
C {lab_pin.sym} -20 1000 0 0 {name=p61 lab=ENB}
C {lab_pin.sym} 20 1030 0 0 {name=p62 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=p63 lab=VSS}
T {holds DET low while EN is low, against the off gates' leakage hot} 50 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MCR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 970 0 0 {name=p64 lab=REP}
C {lab_pin.sym} 380 1000 0 0 {name=p65 lab=ENB}
C {lab_pin.sym} 420 1030 0 0 {name=p66 lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=p67 lab=VSS}
T {same for REP} 450 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MCM l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 970 0 0 {name=p68 lab=MID}
C {lab_pin.sym} 780 1000 0 0 {name=p69 lab=ENB}
C {lab_pin.sym} 820 1030 0 0 {name=p70 lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=p71 lab=VSS}
T {and the node between the gates} 850 940 0 0 0.2 0.2 {}
C {ipin.sym} 1300 400 0 0 {name=p48 lab=GAIN}
C {opin.sym} 1300 500 0 0 {name=p49 lab=GAINB}
T {GAIN GATE, low only while EN is high and GAIN is low} 0 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MPG1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 1470 0 0 {name=mpg1_0 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=mpg1_1 lab=GAIN}
C {lab_pin.sym} 20 1530 0 0 {name=mpg1_2 lab=gain_nor}
C {lab_pin.sym} 20 1500 0 0 {name=mpg1_3 lab=VDD}
T {two in series, twice the inverter PMOS} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPG2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 1770 0 0 {name=mpg2_0 lab=gain_nor}
C {lab_pin.sym} -20 1800 0 0 {name=mpg2_1 lab=ENB}
C {lab_pin.sym} 20 1830 0 0 {name=mpg2_2 lab=GAINB}
C {lab_pin.sym} 20 1800 0 0 {name=mpg2_3 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=MNG1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 1770 0 0 {name=mng1_0 lab=GAINB}
C {lab_pin.sym} 380 1800 0 0 {name=mng1_1 lab=GAIN}
C {lab_pin.sym} 420 1830 0 0 {name=mng1_2 lab=VSS}
C {lab_pin.sym} 420 1800 0 0 {name=mng1_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MNG2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 1770 0 0 {name=mng2_0 lab=GAINB}
C {lab_pin.sym} 780 1800 0 0 {name=mng2_1 lab=ENB}
C {lab_pin.sym} 820 1830 0 0 {name=mng2_2 lab=VSS}
C {lab_pin.sym} 820 1800 0 0 {name=mng2_3 lab=VSS}
T {EN low holds the bypass open} 840 1740 0 0 0.2 0.2 {}
