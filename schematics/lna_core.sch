v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 1200 430 1200 490 {}
N 750 330 750 345 {}
N 600 345 750 345 {}
N 750 345 900 345 {}
N 600 345 600 370 {}
N 900 345 900 370 {}
C {iopin.sym} 1800 0 0 0 {name=p1 lab=VREG}
C {iopin.sym} 1800 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} 1800 80 0 0 {name=p3 lab=IREF}
C {iopin.sym} 1800 120 0 0 {name=p4 lab=RFIN}
C {iopin.sym} 1800 160 0 0 {name=p5 lab=RFOUT}
C {iopin.sym} 1800 200 0 0 {name=p6 lab=L1A}
C {iopin.sym} 1800 240 0 0 {name=p7 lab=L1B}
C {iopin.sym} 1800 280 0 0 {name=p8 lab=L2A}
C {iopin.sym} 1800 320 0 0 {name=p9 lab=L2B}
C {iopin.sym} 1800 360 0 0 {name=p10 lab=L3B}
T {INPUT LADDER AND BASE FEED} -100 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIN model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=n1 lab=L1A}
C {lab_pin.sym} 0 30 0 0 {name=n2 lab=RFIN}
T {6 pF DC block, -j11 ohm in band} 20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=15e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=n3 lab=L1A}
C {lab_pin.sym} 300 30 0 0 {name=n4 lab=VSS}
T {0.18 pF, with L1 at 11.85 nH, sets the match that holds -12 dB at ss_cold and ff_hot with the drawn bypass on RFIN} 320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RF model=rppd w=1e-6 l=57.64e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 600 -30 0 0 {name=n5 lab=feed}
C {lab_pin.sym} 600 30 0 0 {name=n6 lab=L1A}
T {15 kohm feed on the 50 ohm side of L1, its drop holds the mean current when a strong tone rectifies} 620 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=RBLEED model=rhigh w=1e-6 l=21.9e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 900 -30 0 0 {name=n7 lab=feed}
C {lab_pin.sym} 900 30 0 0 {name=n8 lab=VSS}
T {30 kohm, 30 uA keeps the helper on} 920 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CF model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=n9 lab=feed}
C {lab_pin.sym} 1200 30 0 0 {name=n10 lab=VSS}
T {0.5 pF, feed pole 32 MHz} 1220 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RB model=rppd w=20e-6 l=1.35e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 1200 370 0 0 {name=n61 lab=L1B}
T {21 ohm stopper sets the input Q for S11 over the MIM and HBT corners; rppd drifts little with temperature, 20 um wide for the RF current} 1220 340 0 0 0.2 0.2 {}
T {INPUT DEVICE} -100 250 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -2000 400 0 0 {name=Q1U1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1980 370 0 0 {name=u100 lab=col1}
C {lab_pin.sym} -2020 400 0 0 {name=u101 lab=base1}
C {lab_pin.sym} -1980 430 0 0 {name=u102 lab=emit1}
C {lab_pin.sym} -1980 400 0 0 {name=u103 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -1900 400 0 0 {name=Q1U2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1880 370 0 0 {name=u104 lab=col1}
C {lab_pin.sym} -1920 400 0 0 {name=u105 lab=base1}
C {lab_pin.sym} -1880 430 0 0 {name=u106 lab=emit1}
C {lab_pin.sym} -1880 400 0 0 {name=u107 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -1800 400 0 0 {name=Q1U3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1780 370 0 0 {name=u108 lab=col1}
C {lab_pin.sym} -1820 400 0 0 {name=u109 lab=base1}
C {lab_pin.sym} -1780 430 0 0 {name=u110 lab=emit1}
C {lab_pin.sym} -1780 400 0 0 {name=u111 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -1700 400 0 0 {name=Q1U4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1680 370 0 0 {name=u112 lab=col1}
C {lab_pin.sym} -1720 400 0 0 {name=u113 lab=base1}
C {lab_pin.sym} -1680 430 0 0 {name=u114 lab=emit1}
C {lab_pin.sym} -1680 400 0 0 {name=u115 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -1600 400 0 0 {name=Q1U5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1580 370 0 0 {name=u116 lab=col1}
C {lab_pin.sym} -1620 400 0 0 {name=u117 lab=base1}
C {lab_pin.sym} -1580 430 0 0 {name=u118 lab=emit1}
C {lab_pin.sym} -1580 400 0 0 {name=u119 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -1500 400 0 0 {name=Q1U6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1480 370 0 0 {name=u120 lab=col1}
C {lab_pin.sym} -1520 400 0 0 {name=u121 lab=base1}
C {lab_pin.sym} -1480 430 0 0 {name=u122 lab=emit1}
C {lab_pin.sym} -1480 400 0 0 {name=u123 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -1400 400 0 0 {name=Q1U7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1380 370 0 0 {name=u124 lab=col1}
C {lab_pin.sym} -1420 400 0 0 {name=u125 lab=base1}
C {lab_pin.sym} -1380 430 0 0 {name=u126 lab=emit1}
C {lab_pin.sym} -1380 400 0 0 {name=u127 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -1300 400 0 0 {name=Q1U8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1280 370 0 0 {name=u128 lab=col1}
C {lab_pin.sym} -1320 400 0 0 {name=u129 lab=base1}
C {lab_pin.sym} -1280 430 0 0 {name=u130 lab=emit1}
C {lab_pin.sym} -1280 400 0 0 {name=u131 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -1200 400 0 0 {name=Q1U9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1180 370 0 0 {name=u132 lab=col1}
C {lab_pin.sym} -1220 400 0 0 {name=u133 lab=base1}
C {lab_pin.sym} -1180 430 0 0 {name=u134 lab=emit1}
C {lab_pin.sym} -1180 400 0 0 {name=u135 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -1100 400 0 0 {name=Q1U10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1080 370 0 0 {name=u136 lab=col1}
C {lab_pin.sym} -1120 400 0 0 {name=u137 lab=base1}
C {lab_pin.sym} -1080 430 0 0 {name=u138 lab=emit1}
C {lab_pin.sym} -1080 400 0 0 {name=u139 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -1000 400 0 0 {name=Q1U11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -980 370 0 0 {name=u140 lab=col1}
C {lab_pin.sym} -1020 400 0 0 {name=u141 lab=base1}
C {lab_pin.sym} -980 430 0 0 {name=u142 lab=emit1}
C {lab_pin.sym} -980 400 0 0 {name=u143 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -900 400 0 0 {name=Q1U12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -880 370 0 0 {name=u144 lab=col1}
C {lab_pin.sym} -920 400 0 0 {name=u145 lab=base1}
C {lab_pin.sym} -880 430 0 0 {name=u146 lab=emit1}
C {lab_pin.sym} -880 400 0 0 {name=u147 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -800 400 0 0 {name=Q1U13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 370 0 0 {name=u148 lab=col1}
C {lab_pin.sym} -820 400 0 0 {name=u149 lab=base1}
C {lab_pin.sym} -780 430 0 0 {name=u150 lab=emit1}
C {lab_pin.sym} -780 400 0 0 {name=u151 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -700 400 0 0 {name=Q1U14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -680 370 0 0 {name=u152 lab=col1}
C {lab_pin.sym} -720 400 0 0 {name=u153 lab=base1}
C {lab_pin.sym} -680 430 0 0 {name=u154 lab=emit1}
C {lab_pin.sym} -680 400 0 0 {name=u155 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -600 400 0 0 {name=Q1U15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -580 370 0 0 {name=u156 lab=col1}
C {lab_pin.sym} -620 400 0 0 {name=u157 lab=base1}
C {lab_pin.sym} -580 430 0 0 {name=u158 lab=emit1}
C {lab_pin.sym} -580 400 0 0 {name=u159 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -500 400 0 0 {name=Q1U16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 370 0 0 {name=u160 lab=col1}
C {lab_pin.sym} -520 400 0 0 {name=u161 lab=base1}
C {lab_pin.sym} -480 430 0 0 {name=u162 lab=emit1}
C {lab_pin.sym} -480 400 0 0 {name=u163 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -400 400 0 0 {name=Q1U17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 370 0 0 {name=u164 lab=col1}
C {lab_pin.sym} -420 400 0 0 {name=u165 lab=base1}
C {lab_pin.sym} -380 430 0 0 {name=u166 lab=emit1}
C {lab_pin.sym} -380 400 0 0 {name=u167 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -300 400 0 0 {name=Q1U18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 370 0 0 {name=u168 lab=col1}
C {lab_pin.sym} -320 400 0 0 {name=u169 lab=base1}
C {lab_pin.sym} -280 430 0 0 {name=u170 lab=emit1}
C {lab_pin.sym} -280 400 0 0 {name=u171 lab=VSS}
T {18 units of the mirror unit, 0.3 mA each for low noise} -2000 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=C5 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=n15 lab=base1}
C {lab_pin.sym} 300 430 0 0 {name=n16 lab=emit1}
T {0.18 pF brings the base reactance near 230 ohm} 320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 400 0 0 {name=R3 model=rsil w=40e-6 l=4.43e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 600 430 0 0 {name=n18 lab=VSS}
T {1 ohm, gm1 R3 = 0.2, 40 um wide for the current density} 620 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=C6 model=cap_cmim w=25.7e-6 l=25.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 430 0 0 {name=n20 lab=VSS}
T {1 pF, R3 C6 = 1 ps, far below C5 R1} 920 450 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 520 0 0 {name=RSTRAP value=0.55 lvs_ignore=short}
C {lab_pin.sym} 1200 550 0 0 {name=n63 lab=base1}
T {base strap, M1 and M2 along the row, from the drawn squares} 1220 500 0 0 0.2 0.2 {}
C {devices/res.sym} 750 300 0 0 {name=RBUS value=0.043 lvs_ignore=short}
C {lab_pin.sym} 750 270 0 0 {name=n64 lab=emit1}
T {emitter band, strap and vias to R3, from the drawn squares} 770 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 400 0 0 {name=CSTRAP value=30f lvs_ignore=open}
C {lab_pin.sym} 1500 370 0 0 {name=n65 lab=base1}
C {lab_pin.sym} 1500 430 0 0 {name=n66 lab=VSS}
T {base strap and its feed to substrate} 1520 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 400 0 0 {name=CBUS value=47f lvs_ignore=open}
C {lab_pin.sym} 1800 370 0 0 {name=n67 lab=emit1}
C {lab_pin.sym} 1800 430 0 0 {name=n68 lab=VSS}
T {emitter bus and R3's head to substrate} 1820 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 400 0 0 {name=CSTRAPE value=24f lvs_ignore=open}
C {lab_pin.sym} 2100 370 0 0 {name=n69 lab=base1}
C {lab_pin.sym} 2100 430 0 0 {name=n70 lab=emit1}
T {base strap beside the emitter band} 2120 340 0 0 0.2 0.2 {}
T {CASCODE} -100 650 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Q2[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 770 0 0 {name=n21 lab=L3B}
C {lab_pin.sym} -20 800 0 0 {name=n22 lab=L2A}
C {lab_pin.sym} 20 830 0 0 {name=n23 lab=col1}
C {lab_pin.sym} 20 800 0 0 {name=n24 lab=VSS}
T {6 units near peak fT} 40 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=RL2 model=rppd w=4e-6 l=1.27e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 300 770 0 0 {name=n25 lab=L2A}
C {lab_pin.sym} 300 830 0 0 {name=n26 lab=L2B}
T {100 ohm across L2 damps the cascode base} 320 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C2 model=cap_cmim w=53.2e-6 l=53.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=n27 lab=L2B}
C {lab_pin.sym} 600 830 0 0 {name=n28 lab=VSS}
T {4.25 pF, series resonant with L2 at 2.44 GHz} 620 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=RCB1 model=rppd w=2e-6 l=3e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 900 770 0 0 {name=n29 lab=VREG}
C {lab_pin.sym} 900 830 0 0 {name=n30 lab=L2A}
T {424 ohm top of the cascode base divider, stiff against Q2 base current} 920 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RCB2 model=rppd w=2e-6 l=1.71e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 1200 770 0 0 {name=n31 lab=L2A}
C {lab_pin.sym} 1200 830 0 0 {name=n32 lab=helper_col}
T {with RCB3 1.70 kohm, cascode base at 0.8 VREG so Q2 stays out of saturation at -10 dBm} 1220 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=RCB3 model=rppd w=2e-6 l=10.85e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 1500 770 0 0 {name=n231 lab=helper_col}
C {lab_pin.sym} 1500 830 0 0 {name=n232 lab=VSS}
T {tap at 0.68 VREG feeds the helpers, so none holds more than 1.6 V while feed is down in low gain} 1520 740 0 0 0.2 0.2 {}
T {LOAD AND OUTPUT} -100 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=n33 lab=L3B}
C {lab_pin.sym} 0 1230 0 0 {name=n34 lab=VSS}
T {0.5 pF tunes L3 to the band} 20 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=RD model=rppd w=9e-6 l=0.5e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 300 1170 0 0 {name=n35 lab=damp}
C {lab_pin.sym} 300 1230 0 0 {name=n36 lab=L3B}
T {22 ohm, with the 10 ohm of MRD on the 32 ohm load damping; with COUT sets the gain at a small swing on L3B} 320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=COUT model=cap_cmim w=57.5e-6 l=57.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=n37 lab=L3B}
C {lab_pin.sym} 600 1230 0 0 {name=n38 lab=RFOUT}
T {5 pF output DC block, couples the port tightly so less power is burnt in RD} 620 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=ROUT model=rppd w=2e-6 l=1.27e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 900 1170 0 0 {name=n39 lab=RFOUT}
C {lab_pin.sym} 900 1230 0 0 {name=n40 lab=VSS}
T {200 ohm holds RFOUT at 0 V and keeps S22 off unity below the band} 920 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CREG[1:0] model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=n41 lab=VREG}
C {lab_pin.sym} 1200 1230 0 0 {name=n42 lab=VSS}
T {2 x 5 pF local RF return for L3 and the divider} 1220 1140 0 0 0.2 0.2 {}
T {BETA-HELPER MIRROR} -100 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=QRC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1570 0 0 {name=n43 lab=IRC}
C {lab_pin.sym} -20 1600 0 0 {name=n44 lab=L2A}
C {lab_pin.sym} 20 1630 0 0 {name=n45 lab=ref_col}
C {lab_pin.sym} 20 1600 0 0 {name=n46 lab=VSS}
T {reference cascode, gives QR the VCE of Q1; its collector leaves as IRC, where the helper loop is broken} 40 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1600 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1570 0 0 {name=n47 lab=ref_col}
C {lab_pin.sym} 280 1600 0 0 {name=n48 lab=ref_base}
C {lab_pin.sym} 320 1630 0 0 {name=n49 lab=ref_emit}
C {lab_pin.sym} 320 1600 0 0 {name=n50 lab=VSS}
T {reference unit, one Q1 unit} 340 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 1600 0 0 {name=RER model=rsil w=2.222e-6 l=4.43e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 600 1570 0 0 {name=n51 lab=ref_emit}
C {lab_pin.sym} 600 1630 0 0 {name=n52 lab=VSS}
T {18 x R3, same l, w/18} 620 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1600 0 0 {name=RBR model=rppd w=0.5e-6 l=521e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 900 1570 0 0 {name=n53 lab=feed}
C {lab_pin.sym} 900 1630 0 0 {name=n54 lab=ref_base}
T {270 kohm = 18 x RF, same base drop as Q1} 920 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1600 0 0 {name=QH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1570 0 0 {name=n55 lab=helper_col}
C {lab_pin.sym} 1180 1600 0 0 {name=n56 lab=IREF}
C {lab_pin.sym} 1220 1630 0 0 {name=n57 lab=feed}
C {lab_pin.sym} 1220 1600 0 0 {name=n58 lab=VSS}
T {beta helper, four units keep IREF low enough for the 15 kohm feed} 1240 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1600 0 0 {name=QH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1570 0 0 {name=n201 lab=helper_col}
C {lab_pin.sym} 1780 1600 0 0 {name=n202 lab=IREF}
C {lab_pin.sym} 1820 1630 0 0 {name=n203 lab=feed}
C {lab_pin.sym} 1820 1600 0 0 {name=n71 lab=VSS}
T {helper unit} 1840 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1600 0 0 {name=QH3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 1570 0 0 {name=n72 lab=helper_col}
C {lab_pin.sym} 2080 1600 0 0 {name=n73 lab=IREF}
C {lab_pin.sym} 2120 1630 0 0 {name=n74 lab=feed}
C {lab_pin.sym} 2120 1600 0 0 {name=n75 lab=VSS}
T {helper unit} 2140 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 1600 0 0 {name=QH4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1570 0 0 {name=n76 lab=helper_col}
C {lab_pin.sym} 2380 1600 0 0 {name=n77 lab=IREF}
C {lab_pin.sym} 2420 1630 0 0 {name=n78 lab=feed}
C {lab_pin.sym} 2420 1600 0 0 {name=n79 lab=VSS}
T {helper unit} 2440 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=CREF model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=n59 lab=IREF}
C {lab_pin.sym} 1500 1630 0 0 {name=n60 lab=VSS}
T {5 pF dominant pole of the helper loop} 1520 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1600 0 0 {name=CFF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 1570 0 0 {name=n80 lab=ref_base}
C {lab_pin.sym} 2700 1630 0 0 {name=n81 lab=feed}
T {0.15 pF across RBR, so QR's base follows the feed at the helper loop's crossover and RBR's spread capacitance leaves the loop; more slows the settling after GAIN rises} 2720 1540 0 0 0.2 0.2 {}
C {ipin.sym} 1800 400 0 0 {name=p11 lab=GAIN}
C {ipin.sym} 1800 440 0 0 {name=p12 lab=BYP}
C {iopin.sym} 1800 480 0 0 {name=p13 lab=IRC}
T {LOW-GAIN BYPASS} -100 1850 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CBI model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=cbi_0 lab=RFIN}
C {lab_pin.sym} 0 2030 0 0 {name=cbi_1 lab=byin}
T {4 pF DC block, -j16 ohm in band} 20 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2000 0 0 {name=MB1 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.6u pd=83.04u}
C {lab_pin.sym} 320 1970 0 0 {name=mb1_0 lab=byin}
C {lab_pin.sym} 280 2000 0 0 {name=mb1_1 lab=gser}
C {lab_pin.sym} 320 2030 0 0 {name=mb1_2 lab=bymid}
C {lab_pin.sym} 320 2000 0 0 {name=mb1_3 lab=VSS}
T {series switch, 18 ohm on; 80 um keeps the low-gain loss near 6 dB} 340 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2000 0 0 {name=MB2 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.6u pd=83.04u}
C {lab_pin.sym} 620 1970 0 0 {name=mb2_0 lab=byout}
C {lab_pin.sym} 580 2000 0 0 {name=mb2_1 lab=gser}
C {lab_pin.sym} 620 2030 0 0 {name=mb2_2 lab=bymid}
C {lab_pin.sym} 620 2000 0 0 {name=mb2_3 lab=VSS}
T {series switch, as MB1} 640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2000 0 0 {name=MBS l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 920 1970 0 0 {name=mbs_0 lab=bymid}
C {lab_pin.sym} 880 2000 0 0 {name=mbs_1 lab=gsh}
C {lab_pin.sym} 920 2030 0 0 {name=mbs_2 lab=VSS}
C {lab_pin.sym} 920 2000 0 0 {name=mbs_3 lab=VSS}
T {shunt, grounds the middle in high gain} 940 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=CBO model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=cbo_0 lab=RFOUT}
C {lab_pin.sym} 1200 2030 0 0 {name=cbo_1 lab=byout}
T {4 pF DC block, -j16 ohm in band} 1220 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 2000 0 0 {name=RBI model=rhigh w=1e-6 l=14.6e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 1500 1970 0 0 {name=rbi_0 lab=byin}
C {lab_pin.sym} 1500 2030 0 0 {name=rbi_1 lab=VSS}
T {20 kohm holds the channel at 0 V} 1520 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 2000 0 0 {name=RBO model=rhigh w=1e-6 l=14.6e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 1800 1970 0 0 {name=rbo_0 lab=byout}
C {lab_pin.sym} 1800 2030 0 0 {name=rbo_1 lab=VSS}
T {same} 1820 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 2000 0 0 {name=RGS model=rhigh w=1e-6 l=14.6e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 2100 1970 0 0 {name=rgs_0 lab=BYP}
C {lab_pin.sym} 2100 2030 0 0 {name=rgs_1 lab=gser}
T {20 kohm gate feed} 2120 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 2000 0 0 {name=RGH model=rhigh w=1e-6 l=14.6e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 2400 1970 0 0 {name=rgh_0 lab=GAIN}
C {lab_pin.sym} 2400 2030 0 0 {name=rgh_1 lab=gsh}
T {20 kohm gate feed} 2420 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2000 0 0 {name=MBC l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 2720 1970 0 0 {name=mbc_0 lab=L1B}
C {lab_pin.sym} 2680 2000 0 0 {name=mbc_1 lab=gclamp}
C {lab_pin.sym} 2720 2030 0 0 {name=mbc_2 lab=VSS}
C {lab_pin.sym} 2720 2000 0 0 {name=mbc_3 lab=VSS}
T {grounds L1 in low gain, so the off base is no trap across RFIN; its slow gate lets the bias fall first} 2740 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 2000 0 0 {name=MRD l=0.45u w=720u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=145.8p ad=136.8p ps=789.7u pd=729.1u}
C {lab_pin.sym} 3020 1970 0 0 {name=mrd_0 lab=VREG}
C {lab_pin.sym} 2980 2000 0 0 {name=mrd_1 lab=gclamp}
C {lab_pin.sym} 3020 2030 0 0 {name=mrd_2 lab=damp}
C {lab_pin.sym} 3020 2000 0 0 {name=mrd_3 lab=VREG}
T {opens RD in low gain, so the load tank does not eat the bypass output; its gate is MBC's slow gclamp, so the damping holds until the bias has gone (on gser the core rang at 3 GHz as GAIN fell)} 3040 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3600 2000 0 0 {name=RCL model=rhigh w=1e-6 l=73e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 3600 1970 0 0 {name=rcl_0 lab=col1}
C {lab_pin.sym} 3600 2030 0 0 {name=rcl_1 lab=VSS}
T {100 kohm, 10 uA keeps Q2 on with Q1 off, so col1 holds near 1 V and Q1 under 1.6 V} 3620 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3300 2000 0 0 {name=RGC model=rhigh w=1e-6 l=110e-6 b=0 m=1 spiceprefix=X body=VSS}
C {lab_pin.sym} 3300 1970 0 0 {name=rgc_0 lab=BYP}
C {lab_pin.sym} 3300 2030 0 0 {name=rgc_1 lab=gclamp}
T {150 kohm} 3320 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 2000 0 0 {name=CGC model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 1970 0 0 {name=cgc_0 lab=gclamp}
C {lab_pin.sym} 3900 2030 0 0 {name=cgc_1 lab=VSS}
T {4 pF, the clamp closes some 600 ns after the bias starts to fall, so the rail sees no load step} 3920 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 2000 0 0 {name=MGC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 4220 1970 0 0 {name=mgc_0 lab=gclamp}
C {lab_pin.sym} 4180 2000 0 0 {name=mgc_1 lab=GAIN}
C {lab_pin.sym} 4220 2030 0 0 {name=mgc_2 lab=VSS}
C {lab_pin.sym} 4220 2000 0 0 {name=mgc_3 lab=VSS}
T {opens the clamp at once when GAIN rises} 4240 1940 0 0 0.2 0.2 {}
