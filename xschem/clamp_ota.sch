v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
clamp_ota.sch  Clamp amplifier into the MCL mirror diode
============================================================================} -300 -620 0 0 0.3 0.3 {}
T {bias} 80 -520 0 0 0.3 0.3 {}
T {input stage, VREF filtered} 380 -520 0 0 0.3 0.3 {}
T {output into MD} 960 -520 0 0 0.3 0.3 {}
T {hold-down until bias-good} 1200 -520 0 0 0.3 0.3 {}
T {edge booster} 1500 -520 0 0 0.3 0.3 {}
T {clamping flag} 2260 -520 0 0 0.3 0.3 {}
T {The pair is nMOS so that X can swing to within 0.1 V of VSTORE.
A pMOS pair ties X to VREF plus one VSG, about 0.8 V, which
left MD short of 12 uA at slow_cold.} 380 -480 0 0 0.2 0.2 {}
T {TAP_CLAMP against the filtered VREF. The pair's width ratio and
the MF2 trip set the level about 15 mV of VSTORE below the clamp.
PD cuts the tail and holds CLAMPING low, so power-down draws nothing.} 2260 -480 0 0 0.2 0.2 {}
T {K rests at a diode voltage on half an IBCLAMP, so about one nA
of edge current through CK lifts MKM above the MJU pull-up. The booster
therefore also acts on cold-start ramps once bias-good is high.
J is held high by a 2:1 current margin, about 23 mV at MKM's gate, so
MKD and MKM must match within a few mV. Every fF on J delays the
booster by about 8 mV of surge peak, so the devices on J are kept small.} 1500 -480 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VSTORE}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=INP}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=INN}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=IBCLAMP}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=BGOOD}
C {devices/iopin.sym} -300 -60 0 0 {name=p9 lab=PD}
C {devices/iopin.sym} -300 -40 0 0 {name=p8 lab=CLAMPING}
C {devices/iopin.sym} -300 -20 0 0 {name=p7 lab=VSS}
N 0 -400 2200 -400 {lab=VSTORE}
N 0 400 2200 400 {lab=VSS}
C {devices/lab_pin.sym} 0 -400 0 0 {name=l1 sig_type=std_logic lab=VSTORE}
C {devices/lab_pin.sym} 0 400 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MB w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IBCLAMP diode, long for matching} 130 -350 0 0 0.15 0.15 {}
N 120 -400 120 -330 {lab=VSTORE}
N 120 -300 150 -300 {lab=VSTORE}
N 150 -300 150 -400 {lab=VSTORE}
N 80 -300 80 -240 {lab=IBCLAMP}
N 120 -270 120 -240 {lab=IBCLAMP}
N 80 -240 240 -240 {lab=IBCLAMP}
N 240 -240 240 -300 {lab=IBCLAMP}
N 80 -240 80 -200 {lab=IBCLAMP}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l3 sig_type=std_logic lab=IBCLAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=MBT w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half IBCLAMP for the tail} 290 -350 0 0 0.15 0.15 {}
N 280 -400 280 -330 {lab=VSTORE}
N 280 -300 310 -300 {lab=VSTORE}
N 310 -300 310 -400 {lab=VSTORE}
N 280 -270 280 270 {lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=MBN w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail diode} 130 330 0 0 0.15 0.15 {}
N 240 300 240 240 {lab=NB}
N 240 240 280 240 {lab=NB}
N 280 240 400 240 {lab=NB}
N 280 330 280 400 {lab=VSS}
N 280 300 310 300 {lab=VSS}
N 310 300 310 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MT w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, half IBCLAMP} 450 330 0 0 0.15 0.15 {}
N 400 240 400 300 {lab=NB}
N 440 330 440 400 {lab=VSS}
N 440 300 470 300 {lab=VSS}
N 470 300 470 400 {lab=VSS}
N 440 270 440 180 {lab=TAIL}
N 440 180 800 180 {lab=TAIL}
N 580 150 580 180 {lab=TAIL}
N 800 150 800 180 {lab=TAIL}
C {sg13g2_pr/rhigh.sym} 460 -60 0 0 {name=RF w=0.5e-6 l=740u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {2 MOhm} 470 -80 0 0 0.15 0.15 {}
N 460 -90 460 -120 {lab=INN}
C {devices/lab_pin.sym} 460 -120 0 0 {name=l4 sig_type=std_logic lab=INN}
N 460 -30 460 120 {lab=INF}
N 460 120 540 120 {lab=INF}
C {sg13g2_pr/cap_cmim.sym} 380 60 0 0 {name=CF model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF, 1 us with RF,
keeps the pair's kick off VREF} 250 20 0 0 0.15 0.15 {}
N 380 0 460 0 {lab=INF}
N 380 0 380 30 {lab=INF}
N 380 90 380 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 120 0 0 {name=MIR w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {VREF side, 8 um2 for offset} 500 60 0 0 0.15 0.15 {}
N 580 120 610 120 {lab=VSS}
N 610 120 610 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 120 0 0 {name=MIT w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {TAP_CLAMP side, pulls X down} 720 60 0 0 0.15 0.15 {}
N 760 120 760 60 {lab=INP}
C {devices/lab_pin.sym} 760 60 0 0 {name=l5 sig_type=std_logic lab=INP}
N 800 120 830 120 {lab=VSS}
N 830 120 830 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=ML1 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, long for matching} 590 -250 0 0 0.15 0.15 {}
N 580 -400 580 -230 {lab=VSTORE}
N 580 -200 610 -200 {lab=VSTORE}
N 610 -200 610 -400 {lab=VSTORE}
N 580 -170 580 90 {lab=D1}
N 540 -200 540 -140 {lab=D1}
N 540 -140 580 -140 {lab=D1}
N 580 -140 760 -140 {lab=D1}
N 760 -140 760 -200 {lab=D1}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -200 0 0 {name=ML2 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load} 810 -250 0 0 0.15 0.15 {}
N 800 -400 800 -230 {lab=VSTORE}
N 800 -200 830 -200 {lab=VSTORE}
N 830 -200 830 -400 {lab=VSTORE}
N 800 -170 800 90 {lab=X}
N 800 -20 900 -20 {lab=X}
N 900 -20 980 -20 {lab=X}
N 980 -20 980 -200 {lab=X}
C {sg13g2_pr/cap_cpara.sym} 900 60 0 0 {name=CWX model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 910 40 0 0 0.15 0.15 {}
N 900 -20 900 30 {lab=X}
N 900 90 900 400 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 -20 0 0 {name=CWD1 model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 670 -40 0 0 0.15 0.15 {}
N 580 -80 660 -80 {lab=D1}
N 660 -80 660 -50 {lab=D1}
N 660 10 660 400 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 280 0 0 {name=CWTAIL model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 710 260 0 0 0.15 0.15 {}
N 700 180 700 250 {lab=TAIL}
N 700 310 700 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {12 uA into MD with X near 0.4 V at slow_cold;
off with X at VSTORE} 1030 -260 0 0 0.15 0.15 {}
N 1020 -400 1020 -230 {lab=VSTORE}
N 1020 -200 1050 -200 {lab=VSTORE}
N 1050 -200 1050 -400 {lab=VSTORE}
N 1020 -170 1020 0 {lab=OUT}
N 1020 0 1020 200 {lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 260 0 0 {name=MD w=1.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MCL mirror diode, 25:1} 1030 310 0 0 0.15 0.15 {}
N 1020 200 1020 230 {lab=OUT}
N 980 260 980 200 {lab=OUT}
N 980 200 1020 200 {lab=OUT}
N 1020 290 1020 400 {lab=VSS}
N 1020 260 1050 260 {lab=VSS}
N 1050 260 1050 400 {lab=VSS}
N 1020 0 1100 0 {lab=OUT}
N 1100 0 1160 0 {lab=OUT}
N 1160 0 1280 0 {lab=OUT}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cpara.sym} 1160 60 0 0 {name=CWOUT model=cparasitic C=3f spiceprefix=X}
T {wire estimate, runs to MCL} 1170 40 0 0 0.15 0.15 {}
N 1160 0 1160 30 {lab=OUT}
N 1160 90 1160 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=MHD w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds MCL off with no reference current} 1170 310 0 0 0.15 0.15 {}
N 1280 0 1280 230 {lab=OUT}
N 1280 290 1280 400 {lab=VSS}
N 1280 260 1310 260 {lab=VSS}
N 1310 260 1310 400 {lab=VSS}
N 1240 260 1240 100 {lab=BGOODB}
N 1240 100 1420 100 {lab=BGOODB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MHP w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias-good inverter, strong pull-up} 1430 -260 0 0 0.15 0.15 {}
N 1420 -400 1420 -230 {lab=VSTORE}
N 1420 -200 1450 -200 {lab=VSTORE}
N 1450 -200 1450 -400 {lab=VSTORE}
N 1420 -170 1420 100 {lab=BGOODB}
N 1420 100 1420 170 {lab=BGOODB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MHN w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak pull-down, hv: an lv gate
leaked 3 nA of BGOOD at fast_hot} 1430 250 0 0 0.15 0.15 {}
N 1380 -200 1380 0 {lab=BGOOD}
N 1380 0 1380 200 {lab=BGOOD}
N 1340 0 1380 0 {lab=BGOOD}
C {devices/lab_pin.sym} 1340 -30 0 0 {name=l7 sig_type=std_logic lab=BGOOD}
N 1340 -30 1340 0 {lab=BGOOD}
N 1420 230 1420 400 {lab=VSS}
N 1420 200 1450 200 {lab=VSS}
N 1450 200 1450 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=CK model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {0.3 pF, sets the edge threshold} 1510 -370 0 0 0.15 0.15 {}
N 1500 -400 1500 -330 {lab=VSTORE}
N 1500 -270 1500 -100 {lab=K}
N 1500 -100 1540 -100 {lab=K}
N 1540 -100 1640 -100 {lab=K}
C {sg13g2_pr/cap_cpara.sym} 1540 60 0 0 {name=CWK model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 1550 40 0 0 0.15 0.15 {}
N 1540 -100 1540 30 {lab=K}
N 1540 90 1540 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -200 0 0 {name=MKB w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {K bias, half IBCLAMP} 1650 -250 0 0 0.15 0.15 {}
N 1640 -400 1640 -230 {lab=VSTORE}
N 1640 -200 1670 -200 {lab=VSTORE}
N 1670 -200 1670 -400 {lab=VSTORE}
N 1600 -200 1600 -140 {lab=IBCLAMP}
C {devices/lab_pin.sym} 1600 -140 0 0 {name=l8 sig_type=std_logic lab=IBCLAMP}
N 1640 -170 1640 -100 {lab=K}
N 1640 -100 1640 140 {lab=K}
N 1640 140 1640 170 {lab=K}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 200 0 0 {name=MKD w=1.5u l=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {K diode, 4.5 um2 like MKM,
so the pair's offset is 4.7 mV sigma} 1480 310 0 0 0.15 0.15 {}
N 1600 200 1600 140 {lab=K}
N 1600 140 1640 140 {lab=K}
N 1640 140 1760 140 {lab=K}
N 1640 230 1640 400 {lab=VSS}
N 1640 200 1670 200 {lab=VSS}
N 1670 200 1670 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 200 0 0 {name=MKM w=1.5u l=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copies the K current, as MKD.
Two fingers share one drain,
which halves its load on J} 1810 250 0 0 0.15 0.15 {}
N 1760 140 1760 200 {lab=K}
N 1800 230 1800 400 {lab=VSS}
N 1800 200 1830 200 {lab=VSS}
N 1830 200 1830 400 {lab=VSS}
N 1800 170 1800 0 {lab=J}
N 1800 0 1800 -100 {lab=J}
N 1800 -100 1800 -170 {lab=J}
C {sg13g2_pr/cap_cpara.sym} 1880 60 0 0 {name=CWJ model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 1890 40 0 0 0.15 0.15 {}
N 1800 0 1880 0 {lab=J}
N 1880 0 1880 30 {lab=J}
N 1880 90 1880 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -200 0 0 {name=MJU w=1u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {J pull-up, twice the rest of MKM,
two fingers of MKB's width} 1810 -280 0 0 0.15 0.15 {}
N 1800 -400 1800 -230 {lab=VSTORE}
N 1800 -200 1830 -200 {lab=VSTORE}
N 1830 -200 1830 -400 {lab=VSTORE}
N 1760 -200 1760 -140 {lab=IBCLAMP}
C {devices/lab_pin.sym} 1760 -140 0 0 {name=l9 sig_type=std_logic lab=IBCLAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -200 0 0 {name=MJH w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {booster off until bias-good,
narrow to keep J light} 1970 -280 0 0 0.15 0.15 {}
N 1960 -400 1960 -230 {lab=VSTORE}
N 1960 -200 1990 -200 {lab=VSTORE}
N 1990 -200 1990 -400 {lab=VSTORE}
N 1960 -170 1960 -100 {lab=J}
N 1800 -100 1960 -100 {lab=J}
N 1960 -100 2080 -100 {lab=J}
N 1920 -200 1920 -140 {lab=BGOOD}
C {devices/lab_pin.sym} 1920 -140 0 0 {name=l10 sig_type=std_logic lab=BGOOD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MTB w=0.4u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tens of microamps into MD on a fast rise,
short so that it conducts early in J's fall,
narrow to keep J light} 2130 -270 0 0 0.15 0.15 {}
N 2080 -100 2080 -200 {lab=J}
N 2120 -400 2120 -230 {lab=VSTORE}
N 2120 -200 2150 -200 {lab=VSTORE}
N 2150 -200 2150 -400 {lab=VSTORE}
N 2120 -170 2120 0 {lab=OUT}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_wire.sym} 280 0 3 0 {name=l12 sig_type=std_logic lab=NB}
C {devices/lab_wire.sym} 440 180 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 580 -80 3 0 {name=l14 sig_type=std_logic lab=D1}
C {devices/lab_wire.sym} 800 -20 3 0 {name=l15 sig_type=std_logic lab=X}
C {devices/lab_wire.sym} 460 0 3 0 {name=l16 sig_type=std_logic lab=INF}
C {devices/lab_wire.sym} 1640 -100 3 0 {name=l17 sig_type=std_logic lab=K}
C {devices/lab_wire.sym} 1800 0 3 0 {name=l18 sig_type=std_logic lab=J}
C {devices/lab_wire.sym} 1420 100 3 0 {name=l19 sig_type=std_logic lab=BGOODB}
C {sg13g2_pr/cap_cpara.sym} 200 120 0 0 {name=CWNB model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 120 100 0 0 0.15 0.15 {}
N 280 60 200 60 {lab=NB}
N 200 60 200 90 {lab=NB}
N 200 150 200 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 -120 0 0 {name=CFF model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {0.1 pF, raises the tail on a fast VSTORE rise} 370 -190 0 0 0.15 0.15 {}
N 360 -400 360 -150 {lab=VSTORE}
N 360 -90 360 -60 {lab=NB}
N 360 -60 280 -60 {lab=NB}
N 2200 -400 3700 -400 {lab=VSTORE}
N 2200 400 3700 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=MFT w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, four IBCLAMP} 2370 -340 0 0 0.15 0.15 {}
N 2320 -400 2320 -330 {lab=VSTORE}
N 2320 -300 2350 -300 {lab=VSTORE}
N 2350 -300 2350 -400 {lab=VSTORE}
N 2280 -300 2220 -300 {lab=IBCLAMP}
C {devices/lab_pin.sym} 2220 -300 0 0 {name=lf1 sig_type=std_logic lab=IBCLAMP}
N 2320 -270 2320 -230 {lab=FH}
C {devices/lab_wire.sym} 2320 -250 3 0 {name=lw2 sig_type=std_logic lab=FH}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -200 0 0 {name=MFH w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {header, off while PD is high} 2370 -230 0 0 0.15 0.15 {}
N 2320 -200 2350 -200 {lab=VSTORE}
N 2350 -200 2350 -300 {lab=VSTORE}
N 2280 -200 2220 -200 {lab=PD}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=lf3 sig_type=std_logic lab=PD}
N 2320 -170 2320 -100 {lab=FT}
N 2320 -100 2520 -100 {lab=FT}
N 2520 -100 2550 -100 {lab=FT}
N 2550 -100 2820 -100 {lab=FT}
N 2820 -100 2850 -100 {lab=FT}
C {devices/lab_wire.sym} 2400 -100 3 0 {name=lw4 sig_type=std_logic lab=FT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -40 0 0 {name=MFA w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {TAP_CLAMP side} 2560 -20 0 0 0.15 0.15 {}
N 2520 -100 2520 -70 {lab=FT}
N 2520 -40 2550 -40 {lab=FT}
N 2550 -40 2550 -100 {lab=FT}
N 2480 -40 2420 -40 {lab=INP}
C {devices/lab_pin.sym} 2420 -40 0 0 {name=lf5 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -40 0 0 {name=MFB w=0.52u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4% wider, sets the offset} 2860 -20 0 0 0.15 0.15 {}
N 2820 -100 2820 -70 {lab=FT}
N 2820 -40 2850 -40 {lab=FT}
N 2850 -40 2850 -100 {lab=FT}
N 2780 -40 2720 -40 {lab=INF}
C {devices/lab_pin.sym} 2720 -40 0 0 {name=lf6 sig_type=std_logic lab=INF}
N 2520 -10 2520 120 {lab=FA}
N 2520 120 2520 170 {lab=FA}
C {devices/lab_wire.sym} 2520 60 3 0 {name=lw7 sig_type=std_logic lab=FA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MFD w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2480 200 2480 120 {lab=FA}
N 2480 120 2520 120 {lab=FA}
N 2520 120 2580 120 {lab=FA}
N 2580 120 2620 120 {lab=FA}
N 2620 120 2620 200 {lab=FA}
N 2620 200 2780 200 {lab=FA}
N 2520 230 2520 400 {lab=VSS}
N 2520 200 2550 200 {lab=VSS}
N 2550 200 2550 400 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2580 280 0 0 {name=CWFA model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 2590 260 0 0 0.15 0.15 {}
N 2580 250 2580 120 {lab=FA}
N 2580 310 2580 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MFM w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 230 2820 400 {lab=VSS}
N 2820 200 2850 200 {lab=VSS}
N 2850 200 2850 400 {lab=VSS}
N 2820 -10 2820 60 {lab=FO}
N 2820 60 2820 170 {lab=FO}
C {devices/lab_wire.sym} 2820 30 3 0 {name=lw8 sig_type=std_logic lab=FO}
N 2820 60 3070 60 {lab=FO}
N 3070 60 3170 60 {lab=FO}
N 3170 60 3250 60 {lab=FO}
C {sg13g2_pr/sg13_hv_nmos.sym} 3050 200 0 0 {name=MFPD w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds FO low in power-down} 3110 240 0 0 0.15 0.15 {}
N 3070 60 3070 170 {lab=FO}
N 3030 200 2970 200 {lab=PD}
C {devices/lab_pin.sym} 2970 200 0 0 {name=lf9 sig_type=std_logic lab=PD}
N 3070 230 3070 400 {lab=VSS}
N 3070 200 3100 200 {lab=VSS}
N 3100 200 3100 400 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3170 120 0 0 {name=CWFO model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 3180 100 0 0 0.15 0.15 {}
N 3170 60 3170 90 {lab=FO}
N 3170 150 3170 170 {lab=VSS}
N 3170 170 3200 170 {lab=VSS}
N 3200 170 3200 400 {lab=VSS}
N 3250 60 3250 200 {lab=FO}
N 3250 200 3280 200 {lab=FO}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 200 0 0 {name=MF2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {trips near 0.1 V on FO} 3360 180 0 0 0.15 0.15 {}
N 3320 230 3320 260 {lab=F2S}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 290 0 0 {name=MF2C w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {foot, cuts MF2 leakage in power-down} 3360 320 0 0 0.15 0.15 {}
N 3320 320 3320 400 {lab=VSS}
N 3280 290 3220 290 {lab=PDB}
C {devices/lab_pin.sym} 3220 290 0 0 {name=lf90 sig_type=std_logic lab=PDB}
N 3320 290 3350 290 {lab=VSS}
N 3320 200 3350 200 {lab=VSS}
N 3350 200 3350 290 {lab=VSS}
N 3350 290 3350 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=MFS w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {FO2 pull-up, eight IBCLAMP} 3370 -340 0 0 0.15 0.15 {}
N 3320 -400 3320 -330 {lab=VSTORE}
N 3320 -300 3350 -300 {lab=VSTORE}
N 3350 -300 3350 -400 {lab=VSTORE}
N 3280 -300 3220 -300 {lab=IBCLAMP}
C {devices/lab_pin.sym} 3220 -300 0 0 {name=lf10 sig_type=std_logic lab=IBCLAMP}
N 3320 -270 3320 0 {lab=FO2}
N 3320 0 3320 170 {lab=FO2}
C {devices/lab_wire.sym} 3320 -100 3 0 {name=lw11 sig_type=std_logic lab=FO2}
C {sg13g2_pr/cap_cpara.sym} 3400 60 0 0 {name=CWFO2 model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 3410 40 0 0 0.15 0.15 {}
N 3320 0 3400 0 {lab=FO2}
N 3400 0 3400 30 {lab=FO2}
N 3400 0 3480 0 {lab=FO2}
N 3400 90 3400 120 {lab=VSS}
N 3400 120 3430 120 {lab=VSS}
N 3430 120 3430 400 {lab=VSS}
N 3480 0 3480 -200 {lab=FO2}
N 3480 -200 3480 -200 {lab=FO2}
N 3480 0 3480 200 {lab=FO2}
N 3480 200 3480 200 {lab=FO2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -200 0 0 {name=MFP w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3520 -400 3520 -230 {lab=VSTORE}
N 3520 -200 3550 -200 {lab=VSTORE}
N 3550 -200 3550 -400 {lab=VSTORE}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 200 0 0 {name=MFN w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv, FO2 rests at VSTORE} 3560 240 0 0 0.15 0.15 {}
N 3520 230 3520 400 {lab=VSS}
N 3520 200 3550 200 {lab=VSS}
N 3550 200 3550 400 {lab=VSS}
N 3520 -170 3520 0 {lab=CLAMPING}
N 3520 0 3520 170 {lab=CLAMPING}
N 3520 0 3600 0 {lab=CLAMPING}
N 3600 0 3680 0 {lab=CLAMPING}
C {devices/lab_pin.sym} 3680 0 0 1 {name=lf12 sig_type=std_logic lab=CLAMPING}
C {sg13g2_pr/cap_cpara.sym} 3600 60 0 0 {name=CWC model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 3610 40 0 0 0.15 0.15 {}
N 3600 0 3600 30 {lab=CLAMPING}
N 3600 90 3600 400 {lab=VSS}
N 3700 -400 4000 -400 {lab=VSTORE}
N 3700 400 4000 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3850 -200 0 0 {name=MFIP w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PD inverter for the MF2 foot} 3780 -300 0 0 0.15 0.15 {}
N 3870 -400 3870 -230 {lab=VSTORE}
N 3870 -200 3900 -200 {lab=VSTORE}
N 3900 -200 3900 -400 {lab=VSTORE}
C {sg13g2_pr/sg13_hv_nmos.sym} 3850 200 0 0 {name=MFIN w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3870 230 3870 400 {lab=VSS}
N 3870 200 3900 200 {lab=VSS}
N 3900 200 3900 400 {lab=VSS}
N 3830 -200 3800 -200 {lab=PD}
N 3800 -200 3800 0 {lab=PD}
N 3800 0 3800 200 {lab=PD}
N 3800 200 3830 200 {lab=PD}
N 3800 0 3760 0 {lab=PD}
C {devices/lab_pin.sym} 3760 0 0 0 {name=lf91 sig_type=std_logic lab=PD}
N 3870 -170 3870 0 {lab=PDB}
N 3870 0 3870 170 {lab=PDB}
N 3870 0 3940 0 {lab=PDB}
N 3940 0 4000 0 {lab=PDB}
C {devices/lab_wire.sym} 3990 0 3 0 {name=lw90 sig_type=std_logic lab=PDB}
C {sg13g2_pr/cap_cpara.sym} 3940 60 0 0 {name=CWPDB model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 3950 40 0 0 0.15 0.15 {}
N 3940 0 3940 30 {lab=PDB}
N 3940 90 3940 400 {lab=VSS}
C {devices/lab_wire.sym} 3320 245 3 0 {name=lw92 sig_type=std_logic lab=F2S}
