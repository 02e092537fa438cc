v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
comparator.sch  PGOOD comparator with tap-switched hysteresis
============================================================================} -300 -520 0 0 0.3 0.3 {}
T {Power down and blanking, always on} 0 -300 0 0 0.3 0.3 {}
T {Tap select, dummy and VREF filter, always on} 800 -300 0 0 0.3 0.3 {}
T {Input stage, on VDDC} 1800 -300 0 0 0.3 0.3 {}
T {Second stage and buffers, on VDDC} 2700 -300 0 0 0.3 0.3 {}
T {PGOOD gate and hold} 3400 -300 0 0 0.3 0.3 {}
T {Wire loads, estimated} 0 460 0 0 0.3 0.3 {}
T {Bias, on VDDC} 2050 380 0 0 0.3 0.3 {}
T {The VGS of MNS over RB falls with corner and temperature about as fast
as rhigh does, so I(RB) stays near 9 nA where IBCMP spreads 14 times.} 2050 960 0 0 0.2 0.2 {}
N 2050 450 2600 450 {lab=VDDC}
N 2050 900 2600 900 {lab=VSS}
C {devices/lab_pin.sym} 2050 450 0 0 {name=l102 sig_type=std_logic lab=VDDC}
C {devices/lab_pin.sym} 2050 900 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=MPB w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IBCMP diode} 2050 410 0 0 0.2 0.2 {}
N 2120 450 2120 490 {lab=VDDC}
N 2120 520 2150 520 {lab=VDDC}
N 2150 520 2150 450 {lab=VDDC}
N 2080 520 2080 580 {lab=IBCMP}
N 2080 580 2120 580 {lab=IBCMP}
N 2120 550 2120 580 {lab=IBCMP}
N 2120 580 2200 580 {lab=IBCMP}
N 2120 580 2120 620 {lab=IBCMP}
C {devices/lab_pin.sym} 2120 620 0 0 {name=l25 sig_type=std_logic lab=IBCMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 520 0 0 {name=MPT w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit into MNS} 2170 410 0 0 0.2 0.2 {}
N 2240 450 2240 490 {lab=VDDC}
N 2240 520 2270 520 {lab=VDDC}
N 2270 520 2270 450 {lab=VDDC}
N 2200 520 2200 580 {lab=IBCMP}
N 2240 550 2240 620 {lab=NS}
N 2240 620 2240 690 {lab=NS}
N 2240 620 2320 620 {lab=NS}
C {devices/lab_wire.sym} 2280 620 0 0 {name=l110 sig_type=std_logic lab=NS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 720 0 0 {name=MNS w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense, 0.5/1 for the flattest VGS/R} 2080 760 0 0 0.2 0.2 {}
N 2240 750 2240 900 {lab=VSS}
N 2240 720 2270 720 {lab=VSS}
N 2270 720 2270 900 {lab=VSS}
N 2200 720 2200 800 {lab=VA}
N 2200 800 2300 800 {lab=VA}
N 2300 800 2360 800 {lab=VA}
C {devices/lab_wire.sym} 2330 800 0 0 {name=l104 sig_type=std_logic lab=VA}
C {sg13g2_pr/rhigh.sym} 2300 850 0 0 {name=RB w=0.5e-6 l=5000u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {13 MOhm} 2150 840 0 0 0.2 0.2 {}
N 2300 800 2300 820 {lab=VA}
N 2300 880 2300 900 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 520 0 0 {name=MPF w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2360 450 2360 490 {lab=VDDC}
N 2360 520 2390 520 {lab=VDDC}
N 2390 520 2390 450 {lab=VDDC}
N 2320 520 2320 570 {lab=PF}
N 2320 570 2360 570 {lab=PF}
N 2360 550 2360 570 {lab=PF}
N 2360 570 2360 590 {lab=PF}
N 2360 570 2440 570 {lab=PF}
N 2440 570 2440 520 {lab=PF}
C {devices/lab_wire.sym} 2400 570 0 0 {name=l105 sig_type=std_logic lab=PF}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 620 0 0 {name=MNR w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower onto RB} 2400 640 0 0 0.2 0.2 {}
N 2360 650 2360 800 {lab=VA}
N 2360 620 2390 620 {lab=VSS}
N 2390 620 2390 900 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 520 0 0 {name=MPN w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2480 450 2480 490 {lab=VDDC}
N 2480 520 2510 520 {lab=VDDC}
N 2510 520 2510 450 {lab=VDDC}
N 2480 550 2480 660 {lab=NT}
N 2480 660 2480 690 {lab=NT}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 720 0 0 {name=MNT w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail unit, 2 um long to lift its VDS} 2480 770 0 0 0.2 0.2 {}
N 2440 720 2440 660 {lab=NT}
N 2440 660 2480 660 {lab=NT}
N 2480 660 2560 660 {lab=NT}
C {devices/lab_pin.sym} 2560 660 0 1 {name=l26 sig_type=std_logic lab=NT}
N 2480 750 2480 900 {lab=VSS}
N 2480 720 2510 720 {lab=VSS}
N 2510 720 2510 900 {lab=VSS}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VSTORE}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=VREF}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=TAP_RISE}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=TAP_FALL}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=IBCMP}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=READY}
C {devices/ipin.sym} -300 40 0 0 {name=p7 lab=PD}
C {devices/opin.sym} -300 80 0 0 {name=p8 lab=PGOOD}
C {devices/iopin.sym} -300 120 0 0 {name=p9 lab=VSS}
N 0 -200 700 -200 {lab=VSTORE}
N 0 200 700 200 {lab=VSS}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l1 sig_type=std_logic lab=VSTORE}
C {devices/lab_pin.sym} 0 200 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -150 0 0 {name=MPDQ w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -60 0 0 {name=MPDP w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MPDN w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MPDM w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv NOR of PD and READYB: blanking also
runs from a late READY. READYB is near 0 V
while VDDC is off, where PD holds PDB low.} 0 230 0 0 0.2 0.2 {}
N 120 -200 120 -180 {lab=VSTORE}
N 120 -120 120 -90 {lab=PDS}
N 120 -150 150 -150 {lab=VSTORE}
N 120 -60 150 -60 {lab=VSTORE}
N 150 -200 150 -150 {lab=VSTORE}
N 150 -150 150 -60 {lab=VSTORE}
N 80 -150 30 -150 {lab=READYB}
C {devices/lab_pin.sym} 30 -150 0 0 {name=l111 sig_type=std_logic lab=READYB}
N 120 130 120 200 {lab=VSS}
N 120 100 150 100 {lab=VSS}
N 150 100 150 200 {lab=VSS}
N 120 -30 120 -20 {lab=PDB}
N 120 -20 120 70 {lab=PDB}
N 80 -60 80 0 {lab=PD}
N 80 0 80 100 {lab=PD}
N 30 0 80 0 {lab=PD}
C {devices/lab_pin.sym} 30 0 0 0 {name=l3 sig_type=std_logic lab=PD}
N 120 -20 190 -20 {lab=PDB}
N 190 -20 220 -20 {lab=PDB}
N 220 -20 220 70 {lab=PDB}
N 220 130 220 200 {lab=VSS}
N 220 100 235 100 {lab=VSS}
N 235 100 235 200 {lab=VSS}
N 165 100 180 100 {lab=READYB}
C {devices/lab_pin.sym} 165 100 0 0 {name=l112 sig_type=std_logic lab=READYB}
N 190 -20 190 -60 {lab=PDB}
N 190 -60 250 -60 {lab=PDB}
C {devices/lab_wire.sym} 190 -60 0 0 {name=l4 sig_type=std_logic lab=PDB}
C {sg13g2_pr/rhigh.sym} 250 -30 0 0 {name=RBL w=0.5e-6 l=1800u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {5 MOhm, with CBL about 2.5 us of blanking} 270 -90 0 0 0.2 0.2 {}
N 250 0 250 30 {lab=NBL}
N 250 30 250 70 {lab=NBL}
N 250 30 320 30 {lab=NBL}
N 320 30 380 30 {lab=NBL}
C {devices/lab_wire.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=NBL}
C {sg13g2_pr/cap_cmim.sym} 250 100 0 0 {name=CBL model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF} 270 120 0 0 0.2 0.2 {}
N 250 130 250 200 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MBLP w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MBLN w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {BLANK high while PD is high and until NBL charges} 430 -170 0 0 0.2 0.2 {}
N 420 -200 420 -130 {lab=VSTORE}
N 420 -100 450 -100 {lab=VSTORE}
N 450 -100 450 -200 {lab=VSTORE}
N 420 130 420 200 {lab=VSS}
N 420 100 450 100 {lab=VSS}
N 450 100 450 200 {lab=VSS}
N 380 -100 380 30 {lab=NBL}
N 380 30 380 100 {lab=NBL}
N 420 -70 420 0 {lab=BLANK}
N 420 0 420 70 {lab=BLANK}
N 420 0 520 0 {lab=BLANK}
C {devices/lab_pin.sym} 520 0 0 1 {name=l6 sig_type=std_logic lab=BLANK}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MHDR w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {header, 2u: drops 6 mV at ss 0 C and 1.1 V} 630 -170 0 0 0.2 0.2 {}
N 620 -200 620 -130 {lab=VSTORE}
N 620 -100 650 -100 {lab=VSTORE}
N 650 -100 650 -200 {lab=VSTORE}
N 540 -100 580 -100 {lab=PD}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l7 sig_type=std_logic lab=PD}
N 620 -70 620 -20 {lab=VDDC}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l8 sig_type=std_logic lab=VDDC}
N 800 -200 1650 -200 {lab=VSTORE}
N 800 200 1650 200 {lab=VSS}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l9 sig_type=std_logic lab=VSTORE}
C {devices/lab_pin.sym} 800 200 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MSRP w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MSRN w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv select inverter, on through power down} 930 -170 0 0 0.2 0.2 {}
N 920 -200 920 -130 {lab=VSTORE}
N 920 -100 950 -100 {lab=VSTORE}
N 950 -100 950 -200 {lab=VSTORE}
N 920 130 920 200 {lab=VSS}
N 920 100 950 100 {lab=VSS}
N 950 100 950 200 {lab=VSS}
N 880 -100 880 0 {lab=PGOOD}
N 880 0 880 100 {lab=PGOOD}
N 840 0 880 0 {lab=PGOOD}
C {devices/lab_pin.sym} 840 0 0 0 {name=l11 sig_type=std_logic lab=PGOOD}
N 920 -70 920 0 {lab=SELR}
N 920 0 920 70 {lab=SELR}
N 920 0 960 0 {lab=SELR}
C {devices/lab_pin.sym} 960 0 0 1 {name=l12 sig_type=std_logic lab=SELR}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -60 0 0 {name=MXR w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -60 0 0 {name=MXF w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 100 0 0 {name=MDR w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MDF w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four equal switches: the unselected tap
sees the dummy, so both taps keep one load} 1000 -260 0 0 0.2 0.2 {}
N 1070 -90 1070 -150 {lab=TAP_RISE}
N 1070 -150 1000 -150 {lab=TAP_RISE}
N 1000 -150 1000 40 {lab=TAP_RISE}
N 1000 40 1070 40 {lab=TAP_RISE}
N 1070 40 1070 70 {lab=TAP_RISE}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l13 sig_type=std_logic lab=TAP_RISE}
N 1220 -90 1220 -160 {lab=TAP_FALL}
N 1220 -160 1290 -160 {lab=TAP_FALL}
N 1290 -160 1290 40 {lab=TAP_FALL}
N 1290 40 1220 40 {lab=TAP_FALL}
N 1220 40 1220 70 {lab=TAP_FALL}
C {devices/lab_pin.sym} 1290 -160 0 1 {name=l14 sig_type=std_logic lab=TAP_FALL}
N 1010 -60 1030 -60 {lab=SELR}
C {devices/lab_pin.sym} 1010 -60 0 0 {name=l15 sig_type=std_logic lab=SELR}
N 1150 -60 1180 -60 {lab=PGOOD}
C {devices/lab_pin.sym} 1150 -60 0 0 {name=l16 sig_type=std_logic lab=PGOOD}
N 1010 100 1030 100 {lab=PGOOD}
C {devices/lab_pin.sym} 1010 100 0 0 {name=l17 sig_type=std_logic lab=PGOOD}
N 1160 100 1180 100 {lab=SELR}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l18 sig_type=std_logic lab=SELR}
N 1070 -30 1070 0 {lab=VIN}
N 1070 0 1140 0 {lab=VIN}
N 1140 0 1220 0 {lab=VIN}
N 1220 -30 1220 0 {lab=VIN}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l19 sig_type=std_logic lab=VIN}
N 1070 -60 1100 -60 {lab=VSS}
N 1100 -60 1100 100 {lab=VSS}
N 1100 100 1100 200 {lab=VSS}
N 1070 100 1100 100 {lab=VSS}
N 1220 -60 1250 -60 {lab=VSS}
N 1250 -60 1250 100 {lab=VSS}
N 1250 100 1250 200 {lab=VSS}
N 1220 100 1250 100 {lab=VSS}
N 1070 130 1070 160 {lab=VDUM}
N 1070 160 1220 160 {lab=VDUM}
N 1220 130 1220 160 {lab=VDUM}
N 1220 160 1340 160 {lab=VDUM}
N 1340 160 1340 100 {lab=VDUM}
N 1340 100 1380 100 {lab=VDUM}
C {devices/lab_wire.sym} 1340 160 0 0 {name=l20 sig_type=std_logic lab=VDUM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MDUM w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy, a copy of MIN with its channel on TL,
so its gate charge matches the pair in both PD states} 1470 60 0 0 0.2 0.2 {}
N 1420 100 1450 100 {lab=VSS}
N 1450 100 1450 200 {lab=VSS}
N 1420 40 1420 70 {lab=TL}
C {devices/lab_pin.sym} 1420 40 0 1 {name=l100 sig_type=std_logic lab=TL}
N 1420 130 1420 160 {lab=TL}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l101 sig_type=std_logic lab=TL}
C {sg13g2_pr/rhigh.sym} 1550 -80 0 0 {name=RF w=0.5e-6 l=735u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {2 MOhm with CF: less CF lets PGOOD's rise kick VREF
at ss 0 C, more slows VREF at ff 70 C} 1570 -140 0 0 0.2 0.2 {}
N 1550 -150 1550 -110 {lab=VREF}
C {devices/lab_pin.sym} 1550 -150 0 0 {name=l21 sig_type=std_logic lab=VREF}
N 1550 -50 1550 -20 {lab=VREFC}
N 1550 -20 1550 10 {lab=VREFC}
N 1550 -20 1610 -20 {lab=VREFC}
C {devices/lab_pin.sym} 1610 -20 0 1 {name=l22 sig_type=std_logic lab=VREFC}
C {sg13g2_pr/cap_cmim.sym} 1550 40 0 0 {name=CF model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
T {64 fF} 1570 60 0 0 0.2 0.2 {}
N 1550 70 1550 200 {lab=VSS}
N 1800 -200 2550 -200 {lab=VDDC}
N 1800 260 2550 260 {lab=VSS}
C {devices/lab_pin.sym} 1800 -200 0 0 {name=l23 sig_type=std_logic lab=VDDC}
C {devices/lab_pin.sym} 1800 260 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -140 0 0 {name=ML1 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -140 0 0 {name=ML2 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, small for little charge on O1} 2280 -250 0 0 0.2 0.2 {}
N 2270 -200 2270 -170 {lab=VDDC}
N 2270 -140 2300 -140 {lab=VDDC}
N 2300 -140 2300 -200 {lab=VDDC}
N 2270 -110 2270 -80 {lab=D1}
N 2270 -80 2270 -30 {lab=D1}
N 2230 -140 2230 -80 {lab=D1}
N 2230 -80 2270 -80 {lab=D1}
N 2270 -80 2350 -80 {lab=D1}
N 2350 -80 2430 -80 {lab=D1}
N 2430 -80 2430 -140 {lab=D1}
C {devices/lab_wire.sym} 2350 -80 0 0 {name=l27 sig_type=std_logic lab=D1}
N 2470 -200 2470 -170 {lab=VDDC}
N 2470 -140 2500 -140 {lab=VDDC}
N 2500 -140 2500 -200 {lab=VDDC}
N 2470 -110 2470 -60 {lab=O1}
N 2470 -60 2470 -30 {lab=O1}
N 2470 -60 2560 -60 {lab=O1}
C {devices/lab_pin.sym} 2560 -60 0 1 {name=l28 sig_type=std_logic lab=O1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 0 0 0 {name=MIN w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 0 0 0 {name=MRF w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair 4u/2u: area for offset, narrow for
little overlap charge into VREFC} 2280 -40 0 0 0.2 0.2 {}
N 2190 0 2230 0 {lab=VIN}
C {devices/lab_pin.sym} 2190 0 0 0 {name=l29 sig_type=std_logic lab=VIN}
N 2400 0 2430 0 {lab=VREFC}
C {devices/lab_pin.sym} 2400 0 0 0 {name=l30 sig_type=std_logic lab=VREFC}
N 2270 0 2300 0 {lab=VSS}
N 2300 0 2300 260 {lab=VSS}
N 2470 0 2500 0 {lab=VSS}
N 2500 0 2500 260 {lab=VSS}
N 2270 30 2270 60 {lab=TL}
N 2270 60 2370 60 {lab=TL}
N 2370 60 2470 60 {lab=TL}
N 2470 60 2470 30 {lab=TL}
N 2370 60 2370 80 {lab=TL}
C {devices/lab_wire.sym} 2370 60 0 0 {name=l31 sig_type=std_logic lab=TL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 110 0 0 {name=MTL w=8u l=2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 16 units of MNT: 140 to 185 nA} 2390 90 0 0 0.2 0.2 {}
N 2310 110 2330 110 {lab=NT}
C {devices/lab_pin.sym} 2310 110 0 0 {name=l32 sig_type=std_logic lab=NT}
N 2370 110 2400 110 {lab=VSS}
N 2400 110 2400 260 {lab=VSS}
N 2370 140 2370 260 {lab=VSS}
N 2700 -200 3250 -200 {lab=VDDC}
N 2700 200 3250 200 {lab=VSS}
C {devices/lab_pin.sym} 2700 -200 0 0 {name=l34 sig_type=std_logic lab=VDDC}
C {devices/lab_pin.sym} 2700 200 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -140 0 0 {name=MO2P w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 140 0 0 {name=MO2N w=1u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage, small gate on O1} 2830 -190 0 0 0.2 0.2 {}
T {two units of NT} 2830 170 0 0 0.2 0.2 {}
N 2740 -140 2780 -140 {lab=O1}
C {devices/lab_pin.sym} 2740 -140 0 0 {name=l36 sig_type=std_logic lab=O1}
N 2740 140 2780 140 {lab=NT}
C {devices/lab_pin.sym} 2740 140 0 0 {name=l37 sig_type=std_logic lab=NT}
N 2820 -200 2820 -170 {lab=VDDC}
N 2820 -140 2850 -140 {lab=VDDC}
N 2850 -140 2850 -200 {lab=VDDC}
N 2820 170 2820 200 {lab=VSS}
N 2820 140 2850 140 {lab=VSS}
N 2850 140 2850 200 {lab=VSS}
N 2820 -110 2820 0 {lab=O2}
N 2820 0 2820 110 {lab=O2}
N 2820 0 2880 0 {lab=O2}
N 2880 0 2930 0 {lab=O2}
C {devices/lab_wire.sym} 2880 0 0 0 {name=l38 sig_type=std_logic lab=O2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -100 0 0 {name=MI1P w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 100 0 0 {name=MI1N w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4u long: limits crowbar while O2 sits mid-rail,
and ngspice stalls on a shorter one at a slow crossing} 2930 -170 0 0 0.2 0.2 {}
N 2970 -200 2970 -130 {lab=VDDC}
N 2970 -100 3000 -100 {lab=VDDC}
N 3000 -100 3000 -200 {lab=VDDC}
N 2970 130 2970 200 {lab=VSS}
N 2970 100 3000 100 {lab=VSS}
N 3000 100 3000 200 {lab=VSS}
N 2930 -100 2930 0 {lab=O2}
N 2930 0 2930 100 {lab=O2}
N 2970 -70 2970 0 {lab=O2B}
N 2970 0 2970 70 {lab=O2B}
N 2970 0 3030 0 {lab=O2B}
N 3030 0 3080 0 {lab=O2B}
C {devices/lab_wire.sym} 3030 0 0 0 {name=l39 sig_type=std_logic lab=O2B}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -100 0 0 {name=MI2P w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 0 {name=MI2N w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3120 -200 3120 -130 {lab=VDDC}
N 3120 -100 3150 -100 {lab=VDDC}
N 3150 -100 3150 -200 {lab=VDDC}
N 3120 130 3120 200 {lab=VSS}
N 3120 100 3150 100 {lab=VSS}
N 3150 100 3150 200 {lab=VSS}
N 3080 -100 3080 0 {lab=O2B}
N 3080 0 3080 100 {lab=O2B}
N 3120 -70 3120 0 {lab=O2S}
N 3120 0 3120 70 {lab=O2S}
N 3120 0 3180 0 {lab=O2S}
C {devices/lab_pin.sym} 3180 0 0 1 {name=l40 sig_type=std_logic lab=O2S}
N 3400 -200 4300 -200 {lab=VDDC}
N 3400 200 4300 200 {lab=VSS}
C {devices/lab_pin.sym} 3400 -200 0 0 {name=l41 sig_type=std_logic lab=VDDC}
C {devices/lab_pin.sym} 3400 200 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -100 0 0 {name=MIBP w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 100 0 0 {name=MIBN w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {READY inverter} 3530 -170 0 0 0.2 0.2 {}
N 3520 -200 3520 -130 {lab=VDDC}
N 3520 -100 3550 -100 {lab=VDDC}
N 3550 -100 3550 -200 {lab=VDDC}
N 3520 130 3520 200 {lab=VSS}
N 3520 100 3550 100 {lab=VSS}
N 3550 100 3550 200 {lab=VSS}
N 3480 -100 3480 0 {lab=READY}
N 3480 0 3480 100 {lab=READY}
N 3440 0 3480 0 {lab=READY}
C {devices/lab_pin.sym} 3440 0 0 0 {name=l43 sig_type=std_logic lab=READY}
N 3520 -70 3520 0 {lab=READYB}
N 3520 0 3520 70 {lab=READYB}
N 3520 0 3580 0 {lab=READYB}
C {devices/lab_pin.sym} 3580 0 0 1 {name=l44 sig_type=std_logic lab=READYB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -150 0 0 {name=MG1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -60 0 0 {name=MG2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 30 0 0 {name=MG3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR3 of O2S, READYB and BLANK} 3830 -170 0 0 0.2 0.2 {}
N 3770 -200 3770 -180 {lab=VDDC}
N 3770 -120 3770 -90 {lab=G1}
N 3770 -30 3770 0 {lab=G2}
N 3770 -150 3800 -150 {lab=VDDC}
N 3770 -60 3800 -60 {lab=VDDC}
N 3770 30 3800 30 {lab=VDDC}
N 3800 30 3800 -60 {lab=VDDC}
N 3800 -60 3800 -150 {lab=VDDC}
N 3800 -150 3800 -200 {lab=VDDC}
C {devices/lab_wire.sym} 3770 -90 0 0 {name=l45 sig_type=std_logic lab=G1}
C {devices/lab_wire.sym} 3770 0 0 0 {name=l46 sig_type=std_logic lab=G2}
N 3700 -150 3730 -150 {lab=O2S}
C {devices/lab_pin.sym} 3700 -150 0 0 {name=l47 sig_type=std_logic lab=O2S}
N 3700 -60 3730 -60 {lab=READYB}
C {devices/lab_pin.sym} 3700 -60 0 0 {name=l48 sig_type=std_logic lab=READYB}
N 3700 30 3730 30 {lab=BLANK}
C {devices/lab_pin.sym} 3700 30 0 0 {name=l49 sig_type=std_logic lab=BLANK}
N 3770 60 3770 90 {lab=PGOOD}
N 3720 90 3770 90 {lab=PGOOD}
N 3770 90 3870 90 {lab=PGOOD}
N 3870 90 4020 90 {lab=PGOOD}
N 4020 90 4170 90 {lab=PGOOD}
N 4170 90 4250 90 {lab=PGOOD}
C {devices/lab_pin.sym} 4250 90 0 1 {name=l50 sig_type=std_logic lab=PGOOD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 150 0 0 {name=MG4 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3850 150 0 0 {name=MG5 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 150 0 0 {name=MG6 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3720 90 3720 120 {lab=PGOOD}
N 3870 90 3870 120 {lab=PGOOD}
N 4020 90 4020 120 {lab=PGOOD}
N 3720 180 3720 200 {lab=VSS}
N 3870 180 3870 200 {lab=VSS}
N 4020 180 4020 200 {lab=VSS}
N 3720 150 3750 150 {lab=VSS}
N 3750 150 3750 200 {lab=VSS}
N 3870 150 3900 150 {lab=VSS}
N 3900 150 3900 200 {lab=VSS}
N 4020 150 4050 150 {lab=VSS}
N 4050 150 4050 200 {lab=VSS}
N 3660 150 3680 150 {lab=O2S}
C {devices/lab_pin.sym} 3660 150 0 0 {name=l51 sig_type=std_logic lab=O2S}
N 3810 150 3830 150 {lab=READYB}
C {devices/lab_pin.sym} 3810 150 0 0 {name=l52 sig_type=std_logic lab=READYB}
N 3960 150 3980 150 {lab=BLANK}
C {devices/lab_pin.sym} 3960 150 0 0 {name=l53 sig_type=std_logic lab=BLANK}
C {sg13g2_pr/sg13_hv_nmos.sym} 4150 150 0 0 {name=MPGH w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv hold: PGOOD low while VDDC is off} 4080 230 0 0 0.2 0.2 {}
N 4170 90 4170 120 {lab=PGOOD}
N 4170 180 4170 200 {lab=VSS}
N 4170 150 4200 150 {lab=VSS}
N 4200 150 4200 200 {lab=VSS}
N 4110 150 4130 150 {lab=BLANK}
C {devices/lab_pin.sym} 4110 150 0 0 {name=l54 sig_type=std_logic lab=BLANK}
C {sg13g2_pr/cap_cpara.sym} 0 560 0 0 {name=CWVIN model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 530 0 1 {name=l60 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 0 590 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 560 0 0 {name=CWVDUM model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 100 530 0 1 {name=l62 sig_type=std_logic lab=VDUM}
C {devices/lab_pin.sym} 100 590 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 560 0 0 {name=CWVREFC model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 530 0 1 {name=l64 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 200 590 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 560 0 0 {name=CWO1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 300 530 0 1 {name=l66 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 300 590 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 560 0 0 {name=CWO2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 400 530 0 1 {name=l68 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 400 590 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 560 0 0 {name=CWD1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 530 0 1 {name=l70 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 500 590 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 560 0 0 {name=CWTL model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 530 0 1 {name=l72 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 600 590 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 560 0 0 {name=CWVA model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 700 530 0 1 {name=l74 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 700 590 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 560 0 0 {name=CWNT model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 530 0 1 {name=l76 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 800 590 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 560 0 0 {name=CWBP model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 900 530 0 1 {name=l78 sig_type=std_logic lab=IBCMP}
C {devices/lab_pin.sym} 900 590 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 560 0 0 {name=CWVDDC model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l80 sig_type=std_logic lab=VDDC}
C {devices/lab_pin.sym} 1000 590 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 560 0 0 {name=CWO2B model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l82 sig_type=std_logic lab=O2B}
C {devices/lab_pin.sym} 1100 590 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 560 0 0 {name=CWO2S model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l84 sig_type=std_logic lab=O2S}
C {devices/lab_pin.sym} 1200 590 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 560 0 0 {name=CWG1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l86 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1300 590 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 560 0 0 {name=CWG2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l88 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1400 590 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 560 0 0 {name=CWSELR model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l90 sig_type=std_logic lab=SELR}
C {devices/lab_pin.sym} 1500 590 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 560 0 0 {name=CWPDB model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1600 530 0 1 {name=l92 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1600 590 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 560 0 0 {name=CWBLANK model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 530 0 1 {name=l94 sig_type=std_logic lab=BLANK}
C {devices/lab_pin.sym} 1700 590 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 560 0 0 {name=CWREADYB model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1800 530 0 1 {name=l96 sig_type=std_logic lab=READYB}
C {devices/lab_pin.sym} 1800 590 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 560 0 0 {name=CWPGOOD model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1900 530 0 1 {name=l98 sig_type=std_logic lab=PGOOD}
C {devices/lab_pin.sym} 1900 590 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 680 0 0 {name=CWNS model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 650 0 1 {name=l106 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 0 710 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 680 0 0 {name=CWPF model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 100 650 0 1 {name=l108 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 100 710 0 1 {name=l109 sig_type=std_logic lab=VSS}
