v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QD[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=p1 lab=VREG}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=BD}
C {lab_pin.sym} 20 30 0 0 {name=p3 lab=DET}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=VSS}
T {detector follower, 16 units so VBE mismatch stays under 1 mV sigma} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QR[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=p5 lab=VREG}
C {lab_pin.sym} 280 0 0 0 {name=p6 lab=BR}
C {lab_pin.sym} 320 30 0 0 {name=p7 lab=REP}
C {lab_pin.sym} 320 0 0 0 {name=p8 lab=VSS}
T {replica, 16 units as QD} 350 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CCD w=22.4u l=22.4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=p9 lab=RFOUT}
C {lab_pin.sym} 0 -270 0 0 {name=p10 lab=BD}
T {0.75 pF over the base's own 0.11 pF passes 0.87 of RFOUT to the base; top plate on RFOUT keeps the bottom plate parasitic off the LNA output} 50 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CCR w=22.4u l=22.4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=p13 lab=VSS}
C {lab_pin.sym} 600 -270 0 0 {name=p14 lab=BR}
T {same as CCD, so that VB ripple reaches both bases alike} 650 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RBD w=0.5u l=38.65u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 600 -30 0 0 {name=p17 lab=VB}
C {lab_pin.sym} 600 30 0 0 {name=p18 lab=BD}
T {equal 20k feeds, far above the base reactance} 650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RBR w=0.5u l=38.65u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 900 -30 0 0 {name=p19 lab=VB}
C {lab_pin.sym} 900 30 0 0 {name=p20 lab=BR}
T {same as RBD} 950 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RDROP w=0.5u l=58.1u b=0 m=1 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 1200 -30 0 0 {name=p21 lab=VREG}
C {lab_pin.sym} 1200 30 0 0 {name=p22 lab=VB}
T {0.3 V base drop holds VCE near 1.1 V} 1250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CHD w=44.7u l=44.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=p23 lab=DET}
C {lab_pin.sym} 0 330 0 0 {name=p24 lab=VSS}
T {hold cap, 22 ohm at 2.44 GHz} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CHR w=44.7u l=44.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=p25 lab=REP}
C {lab_pin.sym} 300 330 0 0 {name=p26 lab=VSS}
T {same as CHD} 350 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MREF l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 20 570 0 0 {name=p27 lab=IDET}
C {lab_pin.sym} -20 600 0 0 {name=p28 lab=IDET}
C {lab_pin.sym} 20 630 0 0 {name=p29 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=p30 lab=VSS}
T {20 uA reference, two 4 um fingers} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MSD l=2u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=4.56p ps=34.88u pd=26.28u}
C {lab_pin.sym} 320 570 0 0 {name=p31 lab=DET}
C {lab_pin.sym} 280 600 0 0 {name=p32 lab=IDET}
C {lab_pin.sym} 320 630 0 0 {name=p33 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=p34 lab=VSS}
T {1:3 sink, l=2u for output resistance} 350 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MSR l=2u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=4.56p ps=34.88u pd=26.28u}
C {lab_pin.sym} 620 570 0 0 {name=p35 lab=REP}
C {lab_pin.sym} 580 600 0 0 {name=p36 lab=IDET}
C {lab_pin.sym} 620 630 0 0 {name=p37 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=p38 lab=VSS}
T {same as MSD} 650 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MBIAS l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 570 0 0 {name=p39 lab=VB}
C {lab_pin.sym} 880 600 0 0 {name=p40 lab=IDET}
C {lab_pin.sym} 920 630 0 0 {name=p41 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=p42 lab=VSS}
T {10 uA through RDROP} 950 540 0 0 0.2 0.2 {}
C {iopin.sym} 1600 -300 0 0 {name=p43 lab=VREG}
C {iopin.sym} 1600 -200 0 0 {name=p44 lab=VSS}
C {ipin.sym} 1600 -100 0 0 {name=p45 lab=RFOUT}
C {ipin.sym} 1600 0 0 0 {name=p46 lab=IDET}
C {opin.sym} 1600 100 0 0 {name=p47 lab=DET}
C {opin.sym} 1600 200 0 0 {name=p48 lab=REP}
