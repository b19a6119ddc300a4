v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MINVP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 30 0 0 {name=p1 lab=ENB}
C {lab_pin.sym} 20 -30 0 0 {name=p2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p3 lab=EN}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=VDD}
T {EN inverter} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MINVN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -30 0 0 {name=p5 lab=ENB}
C {lab_pin.sym} 420 30 0 0 {name=p6 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=p7 lab=EN}
C {lab_pin.sym} 420 0 0 0 {name=p8 lab=VSS}
T {EN inverter} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RB w=0.5u l=92u b=0 m=1 model=rhigh spiceprefix=X body=VSS}
C {lab_pin.sym} 800 -30 0 0 {name=p9 lab=VDD}
C {lab_pin.sym} 800 30 0 0 {name=p10 lab=rb}
T {sets 8 uA bias} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MSB l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 -30 0 0 {name=p11 lab=rb}
C {lab_pin.sym} 1220 30 0 0 {name=p12 lab=nb}
C {lab_pin.sym} 1180 0 0 0 {name=p13 lab=EN}
C {lab_pin.sym} 1220 0 0 0 {name=p14 lab=VSS}
T {bias off switch} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 -30 0 0 {name=p15 lab=nb}
C {lab_pin.sym} 1620 30 0 0 {name=p16 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=p17 lab=nb}
C {lab_pin.sym} 1620 0 0 0 {name=p18 lab=VSS}
T {bias diode} 1640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MPD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 -30 0 0 {name=p19 lab=nb}
C {lab_pin.sym} 2020 30 0 0 {name=p20 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=p21 lab=ENB}
C {lab_pin.sym} 2020 0 0 0 {name=p22 lab=VSS}
T {holds nb low when off} 2040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MB2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 -30 0 0 {name=p23 lab=pb}
C {lab_pin.sym} 2420 30 0 0 {name=p24 lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=p25 lab=nb}
C {lab_pin.sym} 2420 0 0 0 {name=p26 lab=VSS}
T {1:1 into PMOS bias} 2440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MB3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2820 30 0 0 {name=p27 lab=pb}
C {lab_pin.sym} 2820 -30 0 0 {name=p28 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=p29 lab=pb}
C {lab_pin.sym} 2820 0 0 0 {name=p30 lab=VDD}
T {PMOS bias diode} 2840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=MPU l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3220 30 0 0 {name=p31 lab=pb}
C {lab_pin.sym} 3220 -30 0 0 {name=p32 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=p33 lab=EN}
C {lab_pin.sym} 3220 0 0 0 {name=p34 lab=VDD}
T {holds pb high when off} 3240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=MB4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 3620 30 0 0 {name=p35 lab=ncas}
C {lab_pin.sym} 3620 -30 0 0 {name=p36 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=p37 lab=pb}
C {lab_pin.sym} 3620 0 0 0 {name=p38 lab=VDD}
T {cascode bias current} 3640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 0 0 0 {name=MB5 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4020 -30 0 0 {name=p39 lab=ncas}
C {lab_pin.sym} 4020 30 0 0 {name=p40 lab=VSS}
C {lab_pin.sym} 3980 0 0 0 {name=p41 lab=ncas}
C {lab_pin.sym} 4020 0 0 0 {name=p42 lab=VSS}
T {weak diode for cascode gate} 4040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M1T l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=33.36u pd=33.36u}
C {lab_pin.sym} 20 430 0 0 {name=p43 lab=tail}
C {lab_pin.sym} 20 370 0 0 {name=p44 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=p45 lab=pb}
C {lab_pin.sym} 20 400 0 0 {name=p46 lab=VDD}
T {4x bias for tail, for the first stage's slew on a load release} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=M1A l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=41.36u pd=41.36u}
C {lab_pin.sym} 420 430 0 0 {name=p47 lab=na}
C {lab_pin.sym} 420 370 0 0 {name=p48 lab=tail}
C {lab_pin.sym} 380 400 0 0 {name=p49 lab=ss}
C {lab_pin.sym} 420 400 0 0 {name=p50 lab=VDD}
T {PMOS pair works from 0 V input} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=M1B l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=41.36u pd=41.36u}
C {lab_pin.sym} 820 430 0 0 {name=p51 lab=nf}
C {lab_pin.sym} 820 370 0 0 {name=p52 lab=tail}
C {lab_pin.sym} 780 400 0 0 {name=p53 lab=FB}
C {lab_pin.sym} 820 400 0 0 {name=p54 lab=VDD}
T {PMOS pair works from 0 V input} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M1C l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 370 0 0 {name=p55 lab=na}
C {lab_pin.sym} 1220 430 0 0 {name=p56 lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=p57 lab=na}
C {lab_pin.sym} 1220 400 0 0 {name=p58 lab=VSS}
T {fold diode} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=M1D l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 370 0 0 {name=p59 lab=nf}
C {lab_pin.sym} 1620 430 0 0 {name=p60 lab=VSS}
C {lab_pin.sym} 1580 400 0 0 {name=p61 lab=nf}
C {lab_pin.sym} 1620 400 0 0 {name=p62 lab=VSS}
T {fold diode} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=M1E l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 370 0 0 {name=p63 lab=out1}
C {lab_pin.sym} 2020 430 0 0 {name=p64 lab=VSS}
C {lab_pin.sym} 1980 400 0 0 {name=p65 lab=na}
C {lab_pin.sym} 2020 400 0 0 {name=p66 lab=VSS}
T {1:1 fold mirror} 2040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=M1F l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 370 0 0 {name=p67 lab=pm}
C {lab_pin.sym} 2420 430 0 0 {name=p68 lab=VSS}
C {lab_pin.sym} 2380 400 0 0 {name=p69 lab=nf}
C {lab_pin.sym} 2420 400 0 0 {name=p70 lab=VSS}
T {1:1 fold mirror} 2440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 400 0 0 {name=M1G l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2820 430 0 0 {name=p71 lab=pm}
C {lab_pin.sym} 2820 370 0 0 {name=p72 lab=VDD}
C {lab_pin.sym} 2780 400 0 0 {name=p73 lab=pm}
C {lab_pin.sym} 2820 400 0 0 {name=p74 lab=VDD}
T {top mirror diode} 2840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 400 0 0 {name=M1H l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 3220 430 0 0 {name=p75 lab=out1}
C {lab_pin.sym} 3220 370 0 0 {name=p76 lab=VDD}
C {lab_pin.sym} 3180 400 0 0 {name=p77 lab=pm}
C {lab_pin.sym} 3220 400 0 0 {name=p78 lab=VDD}
T {top mirror output} 3240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
C {lab_pin.sym} 20 830 0 0 {name=p79 lab=pg}
C {lab_pin.sym} 20 770 0 0 {name=p80 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=p81 lab=out1}
C {lab_pin.sym} 20 800 0 0 {name=p82 lab=VDD}
T {PMOS common source from VDD} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=M2C l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
C {lab_pin.sym} 420 770 0 0 {name=p83 lab=pg}
C {lab_pin.sym} 420 830 0 0 {name=p84 lab=x}
C {lab_pin.sym} 380 800 0 0 {name=p85 lab=ncas}
C {lab_pin.sym} 420 800 0 0 {name=p86 lab=VSS}
T {cascode takes the fast path at x} 440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=M2S l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=33.36u pd=33.36u}
C {lab_pin.sym} 820 770 0 0 {name=p87 lab=x}
C {lab_pin.sym} 820 830 0 0 {name=p88 lab=VSS}
C {lab_pin.sym} 780 800 0 0 {name=p89 lab=nb}
C {lab_pin.sym} 820 800 0 0 {name=p90 lab=VSS}
T {8x bias sink} 840 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CC w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=p91 lab=pg}
C {lab_pin.sym} 1200 830 0 0 {name=p92 lab=cz}
T {1 pF Miller} 1240 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RZ w=0.5u l=57u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 1600 770 0 0 {name=p93 lab=cz}
C {lab_pin.sym} 1600 830 0 0 {name=p94 lab=out1}
T {30k sets the mid-band gain} 1640 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=CF w=57.5u l=57.5u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=p95 lab=VREG}
C {lab_pin.sym} 2000 830 0 0 {name=p96 lab=x}
T {20 pF fast path from the rail into the cascode} 2040 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 800 0 0 {name=MOFF l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 830 0 0 {name=p97 lab=pg}
C {lab_pin.sym} 2420 770 0 0 {name=p98 lab=VDD}
C {lab_pin.sym} 2380 800 0 0 {name=p99 lab=EN}
C {lab_pin.sym} 2420 800 0 0 {name=p100 lab=VDD}
T {pass off when EN low} 2440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 800 0 0 {name=CB w=31.6u l=31.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3200 770 0 0 {name=p101 lab=VREG}
C {lab_pin.sym} 3200 830 0 0 {name=p102 lab=y}
T {1.5 pF keeps the start-up ramp below the sink current} 3240 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 800 0 0 {name=MY0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3620 830 0 0 {name=p103 lab=y}
C {lab_pin.sym} 3620 770 0 0 {name=p104 lab=VDD}
C {lab_pin.sym} 3580 800 0 0 {name=p105 lab=pb}
C {lab_pin.sym} 3620 800 0 0 {name=p106 lab=VDD}
T {sub-uA idle current} 3640 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 800 0 0 {name=MY l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4020 770 0 0 {name=p107 lab=y}
C {lab_pin.sym} 4020 830 0 0 {name=p108 lab=VSS}
C {lab_pin.sym} 3980 800 0 0 {name=p109 lab=y}
C {lab_pin.sym} 4020 800 0 0 {name=p110 lab=VSS}
T {booster input diode} 4040 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 800 0 0 {name=MYM l=1u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.38p ad=2.38p ps=14.68u pd=14.68u}
C {lab_pin.sym} 4420 770 0 0 {name=p111 lab=fu}
C {lab_pin.sym} 4420 830 0 0 {name=p112 lab=VSS}
C {lab_pin.sym} 4380 800 0 0 {name=p113 lab=y}
C {lab_pin.sym} 4420 800 0 0 {name=p114 lab=VSS}
T {7x booster gain} 4440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 800 0 0 {name=MFR l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 4820 830 0 0 {name=p115 lab=fu}
C {lab_pin.sym} 4820 770 0 0 {name=p116 lab=VDD}
C {lab_pin.sym} 4780 800 0 0 {name=p117 lab=fu}
C {lab_pin.sym} 4820 800 0 0 {name=p118 lab=VDD}
T {booster mirror diode} 4840 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 800 0 0 {name=MFU l=0.5u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.76p ad=4.76p ps=28.68u pd=28.68u}
C {lab_pin.sym} 5220 830 0 0 {name=p119 lab=pg}
C {lab_pin.sym} 5220 770 0 0 {name=p120 lab=VDD}
C {lab_pin.sym} 5180 800 0 0 {name=p121 lab=fu}
C {lab_pin.sym} 5220 800 0 0 {name=p122 lab=VDD}
T {7x into the pass gate} 5240 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 800 0 0 {name=MYO l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 5620 770 0 0 {name=p907 lab=out1}
C {lab_pin.sym} 5620 830 0 0 {name=p908 lab=VSS}
C {lab_pin.sym} 5580 800 0 0 {name=p909 lab=y}
C {lab_pin.sym} 5620 800 0 0 {name=p910 lab=VSS}
T {5x booster into out1, so M2 follows the pass gate on a load release} 5640 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 800 0 0 {name=MYP l=4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 6020 830 0 0 {name=p911 lab=out1}
C {lab_pin.sym} 6020 770 0 0 {name=p912 lab=VDD}
C {lab_pin.sym} 5980 800 0 0 {name=p913 lab=pb}
C {lab_pin.sym} 6020 800 0 0 {name=p914 lab=VDD}
T {5x MY0, returns MYO's idle current to out1} 6040 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 800 0 0 {name=MP l=0.45u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=102p ad=102p ps=620.4u pd=620.4u}
C {lab_pin.sym} 2820 830 0 0 {name=p123 lab=VREG}
C {lab_pin.sym} 2820 770 0 0 {name=p124 lab=VDD}
C {lab_pin.sym} 2780 800 0 0 {name=p125 lab=pg}
C {lab_pin.sym} 2820 800 0 0 {name=p126 lab=VDD}
T {9 mA at ss_hot with 0.7 V drop} 2840 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RD1 w=1u l=38u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 0 1170 0 0 {name=p127 lab=VREG}
C {lab_pin.sym} 0 1230 0 0 {name=p128 lab=d1}
T {10k unit, 11/6 ratio} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RD2 w=1u l=38u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 400 1170 0 0 {name=p129 lab=d1}
C {lab_pin.sym} 400 1230 0 0 {name=p130 lab=d2}
T {10k unit, 11/6 ratio} 440 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RD3 w=1u l=38u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 800 1170 0 0 {name=p131 lab=d2}
C {lab_pin.sym} 800 1230 0 0 {name=p132 lab=d3}
T {10k unit, 11/6 ratio} 840 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RD4 w=1u l=38u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 1200 1170 0 0 {name=p133 lab=d3}
C {lab_pin.sym} 1200 1230 0 0 {name=p134 lab=d4}
T {10k unit, 11/6 ratio} 1240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RD5 w=1u l=38u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 1600 1170 0 0 {name=p135 lab=d4}
C {lab_pin.sym} 1600 1230 0 0 {name=p136 lab=FBD}
T {10k unit, 11/6 ratio} 1640 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=RD6 w=1u l=38u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 2000 1170 0 0 {name=p137 lab=FBD}
C {lab_pin.sym} 2000 1230 0 0 {name=p138 lab=d6}
T {10k unit, 11/6 ratio} 2040 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=RD7 w=1u l=38u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 2400 1170 0 0 {name=p139 lab=d6}
C {lab_pin.sym} 2400 1230 0 0 {name=p140 lab=d7}
T {10k unit, 11/6 ratio} 2440 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=RD8 w=1u l=38u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 2800 1170 0 0 {name=p141 lab=d7}
C {lab_pin.sym} 2800 1230 0 0 {name=p142 lab=d8}
T {10k unit, 11/6 ratio} 2840 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 1200 0 0 {name=RD9 w=1u l=38u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 3200 1170 0 0 {name=p143 lab=d8}
C {lab_pin.sym} 3200 1230 0 0 {name=p144 lab=d9}
T {10k unit, 11/6 ratio} 3240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 1200 0 0 {name=RD10 w=1u l=38u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 3600 1170 0 0 {name=p145 lab=d9}
C {lab_pin.sym} 3600 1230 0 0 {name=p146 lab=d10}
T {10k unit, 11/6 ratio} 3640 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 1200 0 0 {name=RD11 w=1u l=38u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 4000 1170 0 0 {name=p147 lab=d10}
C {lab_pin.sym} 4000 1230 0 0 {name=p148 lab=VSS}
T {10k unit, 11/6 ratio} 4040 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RSS w=0.5u l=142u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 0 1570 0 0 {name=p151 lab=VREF}
C {lab_pin.sym} 0 1630 0 0 {name=p152 lab=ss}
T {75k, 1.5 us with CSS} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=CSS w=57.5u l=57.5u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 1570 0 0 {name=p153 lab=ss}
C {lab_pin.sym} 400 1630 0 0 {name=p154 lab=VSS}
T {20 pF soft-start} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1600 0 0 {name=MSS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 1570 0 0 {name=p155 lab=ss}
C {lab_pin.sym} 820 1630 0 0 {name=p156 lab=VSS}
C {lab_pin.sym} 780 1600 0 0 {name=p157 lab=ENB}
C {lab_pin.sym} 820 1600 0 0 {name=p158 lab=VSS}
T {resets soft-start} 840 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 1600 0 0 {name=RPT w=0.5u l=257u b=0 m=1 model=rhigh spiceprefix=X body=VSS}
C {lab_pin.sym} 2000 1570 0 0 {name=p159 lab=VDD}
C {lab_pin.sym} 2000 1630 0 0 {name=p160 lab=pdiv}
T {700k, trips near 2 V} 2040 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 1600 0 0 {name=RPB w=0.5u l=110u b=0 m=1 model=rhigh spiceprefix=X body=VSS}
C {lab_pin.sym} 2400 1570 0 0 {name=p161 lab=pdiv}
C {lab_pin.sym} 2400 1630 0 0 {name=p162 lab=VSS}
T {300k lower leg} 2440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1600 0 0 {name=MPOR l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 1570 0 0 {name=p163 lab=por}
C {lab_pin.sym} 2820 1630 0 0 {name=p164 lab=VSS}
C {lab_pin.sym} 2780 1600 0 0 {name=p165 lab=pdiv}
C {lab_pin.sym} 2820 1600 0 0 {name=p166 lab=VSS}
T {supply detector} 2840 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1600 0 0 {name=MPORL l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3220 1630 0 0 {name=p167 lab=por}
C {lab_pin.sym} 3220 1570 0 0 {name=p168 lab=VDD}
C {lab_pin.sym} 3180 1600 0 0 {name=p169 lab=VSS}
C {lab_pin.sym} 3220 1600 0 0 {name=p170 lab=VDD}
T {weak pull-up} 3240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1600 0 0 {name=MSP l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 1570 0 0 {name=p171 lab=ss}
C {lab_pin.sym} 3620 1630 0 0 {name=p172 lab=VSS}
C {lab_pin.sym} 3580 1600 0 0 {name=p173 lab=por}
C {lab_pin.sym} 3620 1600 0 0 {name=p174 lab=VSS}
T {holds soft-start low on a slow supply} 3640 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=RDIS w=2u l=19u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 1200 1570 0 0 {name=p175 lab=VREG}
C {lab_pin.sym} 1200 1630 0 0 {name=p176 lab=dis}
T {2.5k discharge} 1240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1600 0 0 {name=MDIS l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 1570 0 0 {name=p177 lab=dis}
C {lab_pin.sym} 1620 1630 0 0 {name=p178 lab=VSS}
C {lab_pin.sym} 1580 1600 0 0 {name=p179 lab=ENB}
C {lab_pin.sym} 1620 1600 0 0 {name=p180 lab=VSS}
T {discharge switch} 1640 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CD1 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=p181 lab=VREG}
C {lab_pin.sym} 0 2030 0 0 {name=p182 lab=VSS}
T {12.4 pF decoupling unit} 40 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2000 0 0 {name=CD2 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 1970 0 0 {name=p183 lab=VREG}
C {lab_pin.sym} 400 2030 0 0 {name=p184 lab=VSS}
T {12.4 pF decoupling unit} 440 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2000 0 0 {name=CD3 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 1970 0 0 {name=p185 lab=VREG}
C {lab_pin.sym} 800 2030 0 0 {name=p186 lab=VSS}
T {12.4 pF decoupling unit} 840 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=CD4 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=p187 lab=VREG}
C {lab_pin.sym} 1200 2030 0 0 {name=p188 lab=VSS}
T {12.4 pF decoupling unit} 1240 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2000 0 0 {name=CD5 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 1970 0 0 {name=p189 lab=VREG}
C {lab_pin.sym} 1600 2030 0 0 {name=p190 lab=VSS}
T {12.4 pF decoupling unit} 1640 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2000 0 0 {name=CD6 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2000 1970 0 0 {name=p191 lab=VREG}
C {lab_pin.sym} 2000 2030 0 0 {name=p192 lab=VSS}
T {12.4 pF decoupling unit} 2040 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2000 0 0 {name=CD7 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 1970 0 0 {name=p193 lab=VREG}
C {lab_pin.sym} 2400 2030 0 0 {name=p194 lab=VSS}
T {12.4 pF decoupling unit} 2440 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 2000 0 0 {name=CD8 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2800 1970 0 0 {name=p195 lab=VREG}
C {lab_pin.sym} 2800 2030 0 0 {name=p196 lab=VSS}
T {12.4 pF decoupling unit} 2840 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CD9 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=p197 lab=VREG}
C {lab_pin.sym} 0 2430 0 0 {name=p198 lab=VSS}
T {12.4 pF decoupling unit} 40 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2400 0 0 {name=CD10 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 2370 0 0 {name=p199 lab=VREG}
C {lab_pin.sym} 400 2430 0 0 {name=p200 lab=VSS}
T {12.4 pF decoupling unit} 440 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2400 0 0 {name=CD11 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 2370 0 0 {name=p201 lab=VREG}
C {lab_pin.sym} 800 2430 0 0 {name=p202 lab=VSS}
T {12.4 pF decoupling unit} 840 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=CD12 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=p203 lab=VREG}
C {lab_pin.sym} 1200 2430 0 0 {name=p204 lab=VSS}
T {12.4 pF decoupling unit} 1240 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2400 0 0 {name=CD13 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 0 {name=p205 lab=VREG}
C {lab_pin.sym} 1600 2430 0 0 {name=p206 lab=VSS}
T {12.4 pF decoupling unit} 1640 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2400 0 0 {name=CD14 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2000 2370 0 0 {name=p207 lab=VREG}
C {lab_pin.sym} 2000 2430 0 0 {name=p208 lab=VSS}
T {12.4 pF decoupling unit} 2040 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2400 0 0 {name=CD15 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 2370 0 0 {name=p209 lab=VREG}
C {lab_pin.sym} 2400 2430 0 0 {name=p210 lab=VSS}
T {12.4 pF decoupling unit} 2440 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 2400 0 0 {name=CD16 w=70u l=59.15u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2800 2370 0 0 {name=p211 lab=VREG}
C {lab_pin.sym} 2800 2430 0 0 {name=p212 lab=VSS}
T {12.4 pF decoupling unit} 2840 2350 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p900 lab=VDD}
C {iopin.sym} -400 100 0 0 {name=p901 lab=VSS}
C {ipin.sym} -400 200 0 0 {name=p902 lab=VREF}
C {ipin.sym} -400 300 0 0 {name=p903 lab=EN}
C {opin.sym} -400 400 0 0 {name=p904 lab=VREG}
C {ipin.sym} -400 500 0 0 {name=p905 lab=FB}
C {opin.sym} -400 600 0 0 {name=p906 lab=FBD}
