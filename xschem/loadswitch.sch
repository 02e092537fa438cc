v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ============================================================================
# loadswitch.sch  PD and PGOOD gated hv PMOS load switch
# ============================================================================} 0 -440 0 0 0.3 0.3 {}
T {GATE = not (PGOOD and not PD). Every device biased with PD high is hv or a long
lv PMOS: at ff and 70 C an off lv NMOS leaks 3 to 7 nA/um at any length, and an
lv NMOS of 0.3/2 held on tunnels 1.6 nA through its gate, against the 5 nA the
switch may draw in power-down. The keeper holds GATE at VSTORE from about 0.3 V,
below where the hv logic works.} 0 -360 0 0 0.22 0.22 {}
T {PD inverter} 100 -250 0 0 0.25 0.25 {}
T {NAND2} 420 -250 0 0 0.25 0.25 {}
T {keeper} 820 -250 0 0 0.25 0.25 {}
T {switch} 1180 -250 0 0 0.25 0.25 {}
T {hv 0.3/0.45: pA off at 70 C} 200 -100 0 0 0.15 0.15 {}
T {hv 0.3/0.45} 200 70 0 0 0.15 0.15 {}
T {PDB route, 1 fF} 260 70 0 0 0.15 0.15 {}
T {hv 0.5/0.45} 520 -120 0 0 0.15 0.15 {}
T {hv 0.5/0.45} 660 -120 0 0 0.15 0.15 {}
T {hv 1/0.45: ten times MPK's
current, GATE low in 50 ns} 560 10 0 0 0.15 0.15 {}
T {hv 1/0.45, shares its
drain with MNN1} 560 110 0 0 0.15 0.15 {}
T {lv 0.3/2: long, so about
20 pA off with PD high} 920 -120 0 0 0.15 0.15 {}
T {hv 0.3/0.45: on with PD high,
where an lv gate tunnels 1 nA} 920 70 0 0 0.15 0.15 {}
T {ENB route, 1 fF} 980 90 0 0 0.15 0.15 {}
T {lv 0.15/4: weak pull-up,
about 0.8 uA at 1 V} 1060 -120 0 0 0.15 0.15 {}
T {MIM 8x8, 0.14 pF:
GATE rides VSTORE up} 1260 -150 0 0 0.15 0.15 {}
T {GATE route, 3 fF} 1260 90 0 0 0.15 0.15 {}
T {hv 20/0.45 in 4 fingers:
1.6 kOhm at 1.0 V, ss, 0 C} 1380 -40 0 0 0.15 0.15 {}
T {output route, 10 fF} 1460 120 0 0 0.15 0.15 {}
C {devices/iopin.sym} 40 -200 0 1 {name=p1 lab=VSTORE}
C {devices/ipin.sym} 40 0 0 0 {name=p2 lab=PD}
C {devices/ipin.sym} 380 -20 0 0 {name=p3 lab=PGOOD}
C {devices/opin.sym} 1520 60 0 0 {name=p4 lab=VOUT}
C {devices/iopin.sym} 40 200 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -80 0 0 {name=MIP
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 80 0 0 {name=MIN
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 240 80 0 0 {name=CWPDB model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 260 0 0 1 {name=l1 sig_type=std_logic lab=PDB}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -100 0 0 {name=MNP1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -100 0 0 {name=MNP2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 40 0 0 {name=MNN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 130 0 0 {name=MNN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l2 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 420 130 0 0 {name=l3 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l4 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 800 0 0 0 {name=l5 sig_type=std_logic lab=GATE}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -80 0 0 {name=MKP
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 80 0 0 {name=MKN
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 960 80 0 0 {name=CWENB model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -100 0 0 {name=MPK
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l6 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l7 sig_type=std_logic lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 1240 -120 0 0 {name=CH model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1240 100 0 0 {name=CWGATE model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 0 0 0 {name=MSW
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1440 130 0 0 {name=CWVOUT model=cparasitic C=10f spiceprefix=X}
N 40 -200 180 -200 {lab=VSTORE}
N 180 -200 500 -200 {lab=VSTORE}
N 500 -200 640 -200 {lab=VSTORE}
N 640 -200 900 -200 {lab=VSTORE}
N 900 -200 1040 -200 {lab=VSTORE}
N 1040 -200 1240 -200 {lab=VSTORE}
N 1240 -200 1360 -200 {lab=VSTORE}
N 40 200 180 200 {lab=VSS}
N 180 200 240 200 {lab=VSS}
N 240 200 500 200 {lab=VSS}
N 500 200 540 200 {lab=VSS}
N 540 200 900 200 {lab=VSS}
N 900 200 960 200 {lab=VSS}
N 960 200 1240 200 {lab=VSS}
N 1240 200 1440 200 {lab=VSS}
N 40 0 100 0 {lab=PD}
N 100 -80 100 0 {lab=PD}
N 100 0 100 80 {lab=PD}
N 100 -80 140 -80 {lab=PD}
N 100 80 140 80 {lab=PD}
N 180 -110 180 -200 {lab=VSTORE}
N 180 -80 180 -110 {lab=VSTORE}
N 180 -50 180 0 {lab=PDB}
N 180 0 180 50 {lab=PDB}
N 180 80 180 110 {lab=VSS}
N 180 110 180 200 {lab=VSS}
N 180 0 240 0 {lab=PDB}
N 240 0 260 0 {lab=PDB}
N 240 0 240 50 {lab=PDB}
N 240 110 240 200 {lab=VSS}
N 380 -20 460 -20 {lab=PGOOD}
N 460 -100 460 -20 {lab=PGOOD}
N 460 -20 460 40 {lab=PGOOD}
N 420 130 460 130 {lab=PDB}
N 580 -100 600 -100 {lab=PDB}
N 500 -130 500 -200 {lab=VSTORE}
N 500 -100 500 -130 {lab=VSTORE}
N 640 -130 640 -200 {lab=VSTORE}
N 640 -100 640 -130 {lab=VSTORE}
N 500 -70 500 -30 {lab=GATE}
N 500 -30 500 10 {lab=GATE}
N 500 -30 640 -30 {lab=GATE}
N 640 -70 640 -30 {lab=GATE}
N 640 -30 720 -30 {lab=GATE}
N 500 70 500 100 {lab=NX}
N 500 40 540 40 {lab=VSS}
N 540 40 540 200 {lab=VSS}
N 500 130 500 160 {lab=VSS}
N 500 160 500 200 {lab=VSS}
N 800 0 840 0 {lab=GATE}
N 840 -80 840 0 {lab=GATE}
N 840 0 840 80 {lab=GATE}
N 840 -80 860 -80 {lab=GATE}
N 840 80 860 80 {lab=GATE}
N 900 -110 900 -200 {lab=VSTORE}
N 900 -80 900 -110 {lab=VSTORE}
N 900 110 900 200 {lab=VSS}
N 900 80 900 110 {lab=VSS}
N 900 -50 900 0 {lab=ENB}
N 900 0 900 50 {lab=ENB}
N 900 0 960 0 {lab=ENB}
N 960 -100 960 0 {lab=ENB}
N 960 0 960 50 {lab=ENB}
N 960 -100 1000 -100 {lab=ENB}
N 960 110 960 200 {lab=VSS}
N 1040 -130 1040 -200 {lab=VSTORE}
N 1040 -100 1040 -130 {lab=VSTORE}
N 1040 -70 1040 0 {lab=GATE}
N 1040 0 1100 0 {lab=GATE}
N 1180 0 1240 0 {lab=GATE}
N 1240 -150 1240 -200 {lab=VSTORE}
N 1240 -90 1240 0 {lab=GATE}
N 1240 0 1240 70 {lab=GATE}
N 1240 130 1240 200 {lab=VSS}
N 1240 0 1320 0 {lab=GATE}
N 1360 -30 1360 -200 {lab=VSTORE}
N 1360 0 1360 -30 {lab=VSTORE}
N 1360 30 1360 60 {lab=VOUT}
N 1360 60 1440 60 {lab=VOUT}
N 1440 60 1520 60 {lab=VOUT}
N 1440 60 1440 100 {lab=VOUT}
N 1440 160 1440 200 {lab=VSS}
