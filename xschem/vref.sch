v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
vref.sch  Self-biased MOS reference with bias-good
============================================================================} -300 -1000 0 0 0.3 0.3 {}
T {start-up} 0 -850 0 0 0.3 0.3 {}
T {core} 380 -850 0 0 0.3 0.3 {}
T {VREF} 1280 -850 0 0 0.3 0.3 {}
T {bias outputs} 1760 -850 0 0 0.3 0.3 {}
T {bias-good} 2380 -850 0 0 0.3 0.3 {}
T {start-up boost, four units until bias-good} 3160 -850 0 0 0.3 0.3 {}
T {ready timer} 5700 -850 0 0 0.3 0.3 {}
T {One unit is nVt ln 4 over R1 (30 MOhm), about 2 nA at 27 C. VREF is
the VGS of the hv diode MH less that of the lv follower MF, whose
temperature slopes nearly cancel.} 380 -800 0 0 0.2 0.2 {}
T {Once the boost ends, the copies' drains sit between two off devices and
the operating point does not converge, so MDK1 to MDKG park them at VSS.} 3160 -800 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VSTORE}
C {devices/opin.sym} -300 -260 0 0 {name=p2 lab=VREF}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=IBCMP}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=IBCLAMP}
C {devices/opin.sym} -300 -140 0 0 {name=p5 lab=BGOOD}
C {devices/opin.sym} -300 -120 0 0 {name=p7 lab=READY}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
N -100 -700 6700 -700 {lab=VSTORE}
N -100 600 6700 600 {lab=VSS}
C {devices/lab_pin.sym} -100 -700 0 0 {name=l1 sig_type=std_logic lab=VSTORE}
C {devices/lab_pin.sym} -100 600 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=CS model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
T {start-up kick on a VSTORE rise} -90 -560 0 0 0.15 0.15 {}
N 0 -700 0 -530 {lab=VSTORE}
N 0 -470 0 -300 {lab=SN}
N 0 -300 60 -300 {lab=SN}
N 60 -300 140 -300 {lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -400 0 0 {name=MS1 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {leakage holds SN up on slow rises} 150 -420 0 0 0.15 0.15 {}
N 140 -700 140 -430 {lab=VSTORE}
N 140 -400 170 -400 {lab=VSTORE}
N 170 -400 170 -700 {lab=VSTORE}
N 100 -400 100 -450 {lab=VSTORE}
N 100 -450 140 -450 {lab=VSTORE}
N 140 -370 140 -300 {lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=MS2 w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {releases start-up once the core conducts} 150 -20 0 0 0.15 0.15 {}
N 140 -300 140 -100 {lab=SN}
N 140 -100 140 -30 {lab=SN}
N 140 30 140 600 {lab=VSS}
N 140 0 170 0 {lab=VSS}
N 170 0 170 600 {lab=VSS}
N 100 0 100 200 {lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=MS3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up pull on PB, 0.15 by 10 um limits it} 290 -140 0 0 0.15 0.15 {}
N 140 -100 240 -100 {lab=SN}
N 280 -130 280 -250 {lab=PB}
N 280 -70 280 600 {lab=VSS}
N 280 -100 310 -100 {lab=VSS}
N 310 -100 310 600 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 60 -150 0 0 {name=CWSN model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 70 -170 0 0 0.15 0.15 {}
N 60 -300 60 -180 {lab=SN}
N 60 -120 60 600 {lab=VSS}
N 280 -250 3370 -250 {lab=PB}
N 3370 -250 3920 -250 {lab=PB}
N 3920 -250 4720 -250 {lab=PB}
N 100 200 3670 200 {lab=VG}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -450 0 0 {name=MP1 w=0.5u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {core mirror, long for equal currents} 430 -500 0 0 0.15 0.15 {}
N 420 -700 420 -480 {lab=VSTORE}
N 420 -450 450 -450 {lab=VSTORE}
N 450 -450 450 -700 {lab=VSTORE}
N 380 -450 380 -250 {lab=PB}
N 420 -420 420 200 {lab=VG}
N 420 200 420 380 {lab=VG}
N 420 380 420 420 {lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MN1 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core unit, weak inversion} 430 500 0 0 0.15 0.15 {}
N 380 450 380 380 {lab=VG}
N 380 380 420 380 {lab=VG}
N 420 480 420 600 {lab=VSS}
N 420 450 450 450 {lab=VSS}
N 450 450 450 600 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -450 0 0 {name=MP2 w=0.5u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {core mirror diode} 630 -500 0 0 0.15 0.15 {}
N 620 -700 620 -480 {lab=VSTORE}
N 620 -450 650 -450 {lab=VSTORE}
N 650 -450 650 -700 {lab=VSTORE}
N 580 -450 580 -250 {lab=PB}
N 620 -420 620 -250 {lab=PB}
N 620 -250 620 -60 {lab=PB}
N 620 -60 1020 -60 {lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN2A w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -60 720 -30 {lab=PB}
N 680 0 680 200 {lab=VG}
N 720 30 720 60 {lab=X}
N 720 0 750 0 {lab=VSS}
N 750 0 750 600 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2B w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -60 820 -30 {lab=PB}
N 780 0 780 200 {lab=VG}
N 820 30 820 60 {lab=X}
N 820 0 850 0 {lab=VSS}
N 850 0 850 600 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN2C w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -60 920 -30 {lab=PB}
N 880 0 880 200 {lab=VG}
N 920 30 920 60 {lab=X}
N 920 0 950 0 {lab=VSS}
N 950 0 950 600 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN2D w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -60 1020 -30 {lab=PB}
N 980 0 980 200 {lab=VG}
N 1020 30 1020 60 {lab=X}
N 1020 0 1050 0 {lab=VSS}
N 1050 0 1050 600 {lab=VSS}
T {four units against MN1, nVt ln 4 across R1} 700 -100 0 0 0.15 0.15 {}
N 720 60 1200 60 {lab=X}
C {sg13g2_pr/rhigh.sym} 1120 130 0 0 {name=R1A w=0.5e-6 l=3382u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1120 250 0 0 {name=R1B w=0.5e-6 l=3382u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1120 370 0 0 {name=R1C w=0.5e-6 l=3382u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {R1, three of 10 MOhm} 1130 380 0 0 0.15 0.15 {}
N 1120 60 1120 100 {lab=X}
N 1120 160 1120 220 {lab=R1}
N 1120 280 1120 340 {lab=R2}
N 1120 400 1120 600 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 130 0 0 {name=CWX model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1210 110 0 0 0.15 0.15 {}
N 1200 60 1200 100 {lab=X}
N 1200 160 1200 600 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 300 0 0 {name=CWVG model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 570 280 0 0 0.15 0.15 {}
N 560 200 560 270 {lab=VG}
N 560 330 560 600 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -150 0 0 {name=CWPB model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 510 -170 0 0 0.15 0.15 {}
N 500 -250 500 -180 {lab=PB}
N 500 -120 500 600 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -450 0 0 {name=MP3 w=0.5u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit into the hv diode} 1330 -500 0 0 0.15 0.15 {}
N 1320 -700 1320 -480 {lab=VSTORE}
N 1320 -450 1350 -450 {lab=VSTORE}
N 1350 -450 1350 -700 {lab=VSTORE}
N 1280 -450 1280 -250 {lab=PB}
N 1320 -420 1320 -300 {lab=VH}
N 1320 -300 1320 -150 {lab=VH}
N 1320 -150 1320 -130 {lab=VH}
N 1320 -130 1320 -100 {lab=VH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -70 0 0 {name=MH w=0.3u l=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv diode, density set for a flat VREF} 1330 -30 0 0 0.15 0.15 {}
N 1280 -70 1280 -130 {lab=VH}
N 1280 -130 1320 -130 {lab=VH}
N 1320 -40 1320 600 {lab=VSS}
N 1320 -70 1350 -70 {lab=VSS}
N 1350 -70 1350 600 {lab=VSS}
N 1320 -300 1400 -300 {lab=VH}
N 1400 -300 1480 -300 {lab=VH}
N 1320 -150 4170 -150 {lab=VH}
N 4170 -150 5300 -150 {lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MF w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, density set for a flat VREF} 1530 -350 0 0 0.15 0.15 {}
N 1520 -700 1520 -330 {lab=VSTORE}
N 1520 -270 1520 0 {lab=VREF}
N 1520 0 1520 100 {lab=VREF}
N 1520 -300 1550 -300 {lab=VSS}
N 1550 -300 1550 150 {lab=VSS}
N 1550 150 1550 600 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MNF w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower sink, one unit} 1420 250 0 0 0.15 0.15 {}
N 1520 100 1520 120 {lab=VREF}
N 1480 150 1480 200 {lab=VG}
N 1520 180 1520 600 {lab=VSS}
N 1520 150 1550 150 {lab=VSS}
N 1520 0 1600 0 {lab=VREF}
N 1600 0 1660 0 {lab=VREF}
N 1660 0 1700 0 {lab=VREF}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l3 sig_type=std_logic lab=VREF}
C {sg13g2_pr/cap_cmim.sym} 1600 80 0 0 {name=CREF model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {absorbs the comparator's kick on a tap switch} 1580 140 0 0 0.15 0.15 {}
N 1600 0 1600 50 {lab=VREF}
N 1600 110 1600 600 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1660 80 0 0 {name=CWVREF model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1670 60 0 0 0.15 0.15 {}
N 1660 0 1660 50 {lab=VREF}
N 1660 110 1660 600 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 -200 0 0 {name=CWVH model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1410 -220 0 0 0.15 0.15 {}
N 1400 -300 1400 -230 {lab=VH}
N 1400 -170 1400 600 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 450 0 0 {name=MC1 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1780 450 1780 200 {lab=VG}
N 1820 420 1820 350 {lab=IBCMP}
N 1820 480 1820 600 {lab=VSS}
N 1820 450 1850 450 {lab=VSS}
N 1850 450 1850 600 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 450 0 0 {name=MC2 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1880 450 1880 200 {lab=VG}
N 1920 420 1920 350 {lab=IBCMP}
N 1920 480 1920 600 {lab=VSS}
N 1920 450 1950 450 {lab=VSS}
N 1950 450 1950 600 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=MC3 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 450 1980 200 {lab=VG}
N 2020 420 2020 350 {lab=IBCMP}
N 2020 480 2020 600 {lab=VSS}
N 2020 450 2050 450 {lab=VSS}
N 2050 450 2050 600 {lab=VSS}
T {comparator bias, three units, small to keep VG fast} 1780 520 0 0 0.15 0.15 {}
N 1820 350 2020 350 {lab=IBCMP}
N 2020 350 2080 350 {lab=IBCMP}
C {devices/lab_pin.sym} 2080 350 0 1 {name=l4 sig_type=std_logic lab=IBCMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 450 0 0 {name=MK1 w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp bias, half a unit, L of MN1 so that it tracks the core} 2150 520 0 0 0.15 0.15 {}
N 2180 450 2180 200 {lab=VG}
N 2220 420 2220 350 {lab=IBCLAMP}
N 2220 480 2220 600 {lab=VSS}
N 2220 450 2250 450 {lab=VSS}
N 2250 450 2250 600 {lab=VSS}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l5 sig_type=std_logic lab=IBCLAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -450 0 0 {name=MPG w=0.5u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half a unit against the hv branch} 2430 -500 0 0 0.15 0.15 {}
N 2420 -700 2420 -480 {lab=VSTORE}
N 2420 -450 2450 -450 {lab=VSTORE}
N 2450 -450 2450 -700 {lab=VSTORE}
N 2380 -450 2380 -250 {lab=PB}
N 2420 -420 2420 -100 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -70 0 0 {name=MHG w=0.3u l=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of the hv branch} 2330 -20 0 0 0.15 0.15 {}
N 2380 -70 2380 -150 {lab=VH}
N 2420 -40 2420 600 {lab=VSS}
N 2420 -70 2450 -70 {lab=VSS}
N 2450 -70 2450 600 {lab=VSS}
N 2420 -100 2620 -100 {lab=NG}
N 2620 -100 2780 -100 {lab=NG}
N 2780 -100 4420 -100 {lab=NG}
N 4420 -100 5370 -100 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -70 0 0 {name=MHS w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hysteresis switch} 2630 -40 0 0 0.15 0.15 {}
N 2580 -70 2580 -350 {lab=BGOOD}
N 2620 -40 2620 70 {lab=NH}
N 2620 -70 2650 -70 {lab=VSS}
N 2650 -70 2650 100 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 100 0 0 {name=MHY w=0.3u l=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one more unit on NG once BGOOD is high} 2560 160 0 0 0.15 0.15 {}
N 2580 100 2540 100 {lab=VH}
N 2540 100 2540 -150 {lab=VH}
N 2620 130 2620 600 {lab=VSS}
N 2620 100 2650 100 {lab=VSS}
N 2650 100 2650 600 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2700 -500 0 0 {name=CG model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
T {holds NG high at power-up} 2710 -560 0 0 0.15 0.15 {}
N 2700 -700 2700 -530 {lab=VSTORE}
N 2700 -470 2700 -100 {lab=NG}
C {sg13g2_pr/cap_cpara.sym} 2740 40 0 0 {name=CWNG model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 2750 20 0 0 0.15 0.15 {}
N 2740 -100 2740 10 {lab=NG}
N 2740 70 2740 600 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -450 0 0 {name=MI1P w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias-good inverter} 2830 -500 0 0 0.15 0.15 {}
N 2820 -700 2820 -480 {lab=VSTORE}
N 2820 -450 2850 -450 {lab=VSTORE}
N 2850 -450 2850 -700 {lab=VSTORE}
N 2780 -450 2780 -100 {lab=NG}
N 2820 -420 2820 -350 {lab=BGOOD}
N 2820 -350 2820 -20 {lab=BGOOD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 10 0 0 {name=MI1N w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias-good inverter} 2830 60 0 0 0.15 0.15 {}
N 2780 -100 2780 10 {lab=NG}
N 2820 40 2820 600 {lab=VSS}
N 2820 10 2850 10 {lab=VSS}
N 2850 10 2850 600 {lab=VSS}
N 2540 -350 2820 -350 {lab=BGOOD}
N 2820 -350 4480 -350 {lab=BGOOD}
N 4480 -350 4680 -350 {lab=BGOOD}
C {devices/lab_pin.sym} 2540 -350 0 0 {name=l6 sig_type=std_logic lab=BGOOD}
C {sg13g2_pr/cap_cmim.sym} 2950 -200 0 0 {name=CBG model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
T {holds BGOOD low while VSTORE is too low for the inverter} 2880 -290 0 0 0.15 0.15 {}
N 2950 -350 2950 -230 {lab=BGOOD}
N 2950 -170 2950 600 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 -200 0 0 {name=CWBGOOD model=cparasitic C=5f spiceprefix=X}
T {wire estimate, runs to the comparator and clamp} 2960 -130 0 0 0.15 0.15 {}
N 3000 -350 3000 -230 {lab=BGOOD}
N 3000 -170 3000 600 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -450 0 0 {name=MI2P w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {boost enable} 3130 -500 0 0 0.15 0.15 {}
N 3120 -700 3120 -480 {lab=VSTORE}
N 3120 -450 3150 -450 {lab=VSTORE}
N 3150 -450 3150 -700 {lab=VSTORE}
N 3080 -450 3080 -350 {lab=BGOOD}
N 3120 -420 3120 -60 {lab=BOOST}
N 3120 -60 3120 -20 {lab=BOOST}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 10 0 0 {name=MI2N w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {boost enable} 3130 60 0 0 0.15 0.15 {}
N 3080 10 3040 10 {lab=BGOOD}
N 3040 10 3040 -350 {lab=BGOOD}
N 3120 40 3120 600 {lab=VSS}
N 3120 10 3150 10 {lab=VSS}
N 3150 10 3150 600 {lab=VSS}
N 3120 -60 3190 -60 {lab=BOOST}
N 3190 -60 3190 300 {lab=BOOST}
N 3190 300 5330 300 {lab=BOOST}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -560 0 0 {name=MGPU w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parks the pMOS copies off} 3150 -620 0 0 0.15 0.15 {}
N 3270 -700 3270 -590 {lab=VSTORE}
N 3270 -560 3300 -560 {lab=VSTORE}
N 3300 -560 3300 -700 {lab=VSTORE}
N 3230 -560 3230 300 {lab=BOOST}
N 3270 -530 3270 -500 {lab=PBB}
N 3270 -500 4380 -500 {lab=PBB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 -220 0 0 {name=MGP w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {joins the copies' gates to PB during the boost} 3270 -170 0 0 0.15 0.15 {}
N 3330 -220 3330 -350 {lab=BGOOD}
N 3370 -220 3400 -220 {lab=VSTORE}
N 3400 -220 3400 -700 {lab=VSTORE}
N 3370 -190 3440 -190 {lab=PBB}
N 3440 -190 3440 -500 {lab=PBB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 100 0 0 {name=MGV w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {joins the copies' gates to VG during the boost} 3250 150 0 0 0.15 0.15 {}
N 3370 130 3370 200 {lab=VG}
N 3330 100 3330 300 {lab=BOOST}
N 3370 70 3370 40 {lab=VGB}
N 3370 40 4700 40 {lab=VGB}
N 3370 100 3400 100 {lab=VSS}
N 3400 100 3400 600 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 100 0 0 {name=MGVD w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the nMOS copies off} 3470 160 0 0 0.15 0.15 {}
N 3520 70 3520 40 {lab=VGB}
N 3480 100 3480 -350 {lab=BGOOD}
N 3520 130 3520 600 {lab=VSS}
N 3520 100 3550 100 {lab=VSS}
N 3550 100 3550 600 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 -560 0 0 {name=MBP1 w=2u l=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 -300 0 0 {name=MSP1 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3750 -370 0 0 {name=MDK1 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3670 -700 3670 -590 {lab=VSTORE}
N 3670 -560 3700 -560 {lab=VSTORE}
N 3700 -560 3700 -700 {lab=VSTORE}
N 3630 -560 3630 -500 {lab=PBB}
N 3670 -530 3670 -400 {lab=DP1}
N 3670 -400 3670 -330 {lab=DP1}
N 3630 -300 3630 -350 {lab=BGOOD}
N 3670 -270 3670 200 {lab=VG}
N 3670 -300 3700 -300 {lab=VSTORE}
N 3700 -300 3700 -560 {lab=VSTORE}
N 3670 -400 3770 -400 {lab=DP1}
N 3730 -370 3730 -350 {lab=BGOOD}
N 3770 -340 3770 600 {lab=VSS}
N 3770 -370 3800 -370 {lab=VSS}
N 3800 -370 3800 600 {lab=VSS}
T {boost copy of MP1, four units} 3600 -640 0 0 0.15 0.15 {}
T {boost switch} 3680 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -560 0 0 {name=MBP2 w=2u l=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -300 0 0 {name=MSP2 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -370 0 0 {name=MDK2 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3920 -700 3920 -590 {lab=VSTORE}
N 3920 -560 3950 -560 {lab=VSTORE}
N 3950 -560 3950 -700 {lab=VSTORE}
N 3880 -560 3880 -500 {lab=PBB}
N 3920 -530 3920 -400 {lab=DP2}
N 3920 -400 3920 -330 {lab=DP2}
N 3880 -300 3880 -350 {lab=BGOOD}
N 3920 -270 3920 -250 {lab=PB}
N 3920 -300 3950 -300 {lab=VSTORE}
N 3950 -300 3950 -560 {lab=VSTORE}
N 3920 -400 4020 -400 {lab=DP2}
N 3980 -370 3980 -350 {lab=BGOOD}
N 4020 -340 4020 600 {lab=VSS}
N 4020 -370 4050 -370 {lab=VSS}
N 4050 -370 4050 600 {lab=VSS}
T {boost copy of MP2} 3850 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4150 -560 0 0 {name=MBP3 w=2u l=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4150 -300 0 0 {name=MSP3 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4250 -370 0 0 {name=MDK3 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4170 -700 4170 -590 {lab=VSTORE}
N 4170 -560 4200 -560 {lab=VSTORE}
N 4200 -560 4200 -700 {lab=VSTORE}
N 4130 -560 4130 -500 {lab=PBB}
N 4170 -530 4170 -400 {lab=DP3}
N 4170 -400 4170 -330 {lab=DP3}
N 4130 -300 4130 -350 {lab=BGOOD}
N 4170 -270 4170 -150 {lab=VH}
N 4170 -300 4200 -300 {lab=VSTORE}
N 4200 -300 4200 -560 {lab=VSTORE}
N 4170 -400 4270 -400 {lab=DP3}
N 4230 -370 4230 -350 {lab=BGOOD}
N 4270 -340 4270 600 {lab=VSS}
N 4270 -370 4300 -370 {lab=VSS}
N 4300 -370 4300 600 {lab=VSS}
T {boost copy of MP3} 4100 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -560 0 0 {name=MBPG w=2u l=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -300 0 0 {name=MSPG w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -370 0 0 {name=MDKG w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4420 -700 4420 -590 {lab=VSTORE}
N 4420 -560 4450 -560 {lab=VSTORE}
N 4450 -560 4450 -700 {lab=VSTORE}
N 4380 -560 4380 -500 {lab=PBB}
N 4420 -530 4420 -400 {lab=DPG}
N 4420 -400 4420 -330 {lab=DPG}
N 4380 -300 4380 -350 {lab=BGOOD}
N 4420 -270 4420 -100 {lab=NG}
N 4420 -300 4450 -300 {lab=VSTORE}
N 4450 -300 4450 -560 {lab=VSTORE}
N 4420 -400 4520 -400 {lab=DPG}
N 4480 -370 4480 -350 {lab=BGOOD}
N 4520 -340 4520 600 {lab=VSS}
N 4520 -370 4550 -370 {lab=VSS}
N 4550 -370 4550 600 {lab=VSS}
T {boost copy of MPG} 4350 -640 0 0 0.15 0.15 {}
T {park devices, minimum size} 3780 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3650 260 0 0 {name=MSN1 w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {boost switch} 3560 230 0 0 0.15 0.15 {}
N 3670 200 3670 230 {lab=VG}
N 3630 260 3630 300 {lab=BOOST}
N 3670 290 3670 420 {lab=DN1}
N 3670 260 3700 260 {lab=VSS}
N 3700 260 3700 450 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 450 0 0 {name=MBN1 w=4u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {boost copy of MN1} 3560 520 0 0 0.15 0.15 {}
N 3630 450 3600 450 {lab=VGB}
N 3600 450 3600 40 {lab=VGB}
N 3670 480 3670 600 {lab=VSS}
N 3670 450 3700 450 {lab=VSS}
N 3700 450 3700 600 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -20 0 0 {name=MSN2 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {boost switch} 4760 -40 0 0 0.15 0.15 {}
N 4720 -250 4720 -50 {lab=PB}
N 4680 -20 4680 -350 {lab=BGOOD}
N 4720 -20 4750 -20 {lab=VSTORE}
N 4750 -20 4750 -700 {lab=VSTORE}
N 4720 10 4720 80 {lab=DN2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 110 0 0 {name=MBN2 w=16u l=4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {boost copy of MN2} 4760 90 0 0 0.15 0.15 {}
N 4680 110 4680 40 {lab=VGB}
N 4720 140 4900 140 {lab=XS}
N 4900 140 4900 370 {lab=XS}
N 4720 110 4750 110 {lab=VSS}
N 4750 110 4750 600 {lab=VSS}
C {sg13g2_pr/rhigh.sym} 4900 400 0 0 {name=RB w=0.5e-6 l=2537u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {R1 over four} 4910 380 0 0 0.15 0.15 {}
N 4900 430 5020 430 {lab=XB}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 460 0 0 {name=MSR w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {boost switch} 5050 500 0 0 0.15 0.15 {}
N 4980 460 4980 300 {lab=BOOST}
N 5020 490 5020 600 {lab=VSS}
N 5020 460 5050 460 {lab=VSS}
N 5050 460 5050 600 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5150 250 0 0 {name=MSH w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {boost switch} 5180 200 0 0 0.15 0.15 {}
N 5170 220 5170 -150 {lab=VH}
N 5130 250 5130 300 {lab=BOOST}
N 5170 280 5170 420 {lab=DH}
N 5170 250 5200 250 {lab=VSS}
N 5200 250 5200 450 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5150 450 0 0 {name=MBH w=1.2u l=3u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {boost copy of MH} 5180 500 0 0 0.15 0.15 {}
N 5130 450 5100 450 {lab=VH}
N 5100 450 5100 -150 {lab=VH}
N 5170 480 5170 600 {lab=VSS}
N 5170 450 5200 450 {lab=VSS}
N 5200 450 5200 600 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5350 250 0 0 {name=MSHG w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {boost switch} 5380 200 0 0 0.15 0.15 {}
N 5370 220 5370 -100 {lab=NG}
N 5330 250 5330 300 {lab=BOOST}
N 5370 280 5370 420 {lab=DHG}
N 5370 250 5400 250 {lab=VSS}
N 5400 250 5400 450 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5350 450 0 0 {name=MBHG w=1.2u l=3u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {boost copy of MHG} 5380 500 0 0 0.15 0.15 {}
N 5330 450 5300 450 {lab=VH}
N 5300 450 5300 -150 {lab=VH}
N 5370 480 5370 600 {lab=VSS}
N 5370 450 5400 450 {lab=VSS}
N 5400 450 5400 600 {lab=VSS}
C {devices/lab_wire.sym} 100 200 0 0 {name=l20 sig_type=std_logic lab=VG}
C {devices/lab_wire.sym} 280 -250 0 0 {name=l21 sig_type=std_logic lab=PB}
C {devices/lab_wire.sym} 720 60 0 0 {name=l22 sig_type=std_logic lab=X}
C {devices/lab_wire.sym} 1120 220 0 0 {name=l23 sig_type=std_logic lab=R1}
C {devices/lab_wire.sym} 1120 340 0 0 {name=l24 sig_type=std_logic lab=R2}
C {devices/lab_wire.sym} 1320 -150 0 0 {name=l25 sig_type=std_logic lab=VH}
C {devices/lab_wire.sym} 2420 -100 0 0 {name=l26 sig_type=std_logic lab=NG}
C {devices/lab_wire.sym} 2620 70 0 0 {name=l27 sig_type=std_logic lab=NH}
C {devices/lab_wire.sym} 0 -300 0 0 {name=l28 sig_type=std_logic lab=SN}
C {devices/lab_wire.sym} 3190 300 0 0 {name=l29 sig_type=std_logic lab=BOOST}
C {devices/lab_wire.sym} 3270 -500 0 0 {name=l30 sig_type=std_logic lab=PBB}
C {devices/lab_wire.sym} 3370 40 0 0 {name=l31 sig_type=std_logic lab=VGB}
C {devices/lab_wire.sym} 3670 -400 0 0 {name=l32 sig_type=std_logic lab=DP1}
C {devices/lab_wire.sym} 3920 -400 0 0 {name=l33 sig_type=std_logic lab=DP2}
C {devices/lab_wire.sym} 4170 -400 0 0 {name=l34 sig_type=std_logic lab=DP3}
C {devices/lab_wire.sym} 4420 -400 0 0 {name=l35 sig_type=std_logic lab=DPG}
C {devices/lab_wire.sym} 3670 420 0 0 {name=l36 sig_type=std_logic lab=DN1}
C {devices/lab_wire.sym} 4720 80 0 0 {name=l37 sig_type=std_logic lab=DN2}
C {devices/lab_wire.sym} 4900 140 0 0 {name=l38 sig_type=std_logic lab=XS}
C {devices/lab_wire.sym} 5020 430 0 0 {name=l39 sig_type=std_logic lab=XB}
C {devices/lab_wire.sym} 5170 420 0 0 {name=l40 sig_type=std_logic lab=DH}
C {devices/lab_wire.sym} 5370 420 0 0 {name=l41 sig_type=std_logic lab=DHG}
T {READY follows bias-good by the time one IBCLAMP takes to charge CT,
about 10 us at fast_hot, 40 us at tt and 80 us at slow_cold, which covers
VREF's settling into the comparator and clamp filters. MTP then holds
TIMER at VSTORE with no current.} 5700 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 -600 0 0 {name=MTP w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one IBCLAMP, tracks the follower's sink} 5930 -650 0 0 0.15 0.15 {}
N 5920 -700 5920 -630 {lab=VSTORE}
N 5920 -600 5950 -600 {lab=VSTORE}
N 5950 -600 5950 -700 {lab=VSTORE}
N 5880 -600 5840 -600 {lab=IBCLAMP}
C {devices/lab_pin.sym} 5840 -600 0 0 {name=l42 sig_type=std_logic lab=IBCLAMP}
N 5920 -570 5920 -200 {lab=TIMER}
C {sg13g2_pr/cap_cmim.sym} 5920 -170 0 0 {name=CT model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
T {65 fF} 5830 -180 0 0 0.15 0.15 {}
N 5920 -140 5920 600 {lab=VSS}
N 5920 -200 6020 -200 {lab=TIMER}
N 6020 -200 6180 -200 {lab=TIMER}
N 6180 -200 6240 -200 {lab=TIMER}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 -100 0 0 {name=MTR w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {empties CT until bias-good} 5960 -40 0 0 0.15 0.15 {}
N 6020 -130 6020 -200 {lab=TIMER}
N 5980 -100 5960 -100 {lab=BOOST}
C {devices/lab_pin.sym} 5960 -100 0 0 {name=l43 sig_type=std_logic lab=BOOST}
N 6020 -70 6020 600 {lab=VSS}
N 6020 -100 6050 -100 {lab=VSS}
N 6050 -100 6050 600 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6180 -140 0 0 {name=CWTIMER model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 6190 -110 0 0 0.15 0.15 {}
N 6180 -200 6180 -170 {lab=TIMER}
N 6180 -110 6180 600 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6260 -450 0 0 {name=MTI1P w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long pair, TIMER rises slowly} 6290 -500 0 0 0.15 0.15 {}
N 6280 -700 6280 -480 {lab=VSTORE}
N 6280 -450 6310 -450 {lab=VSTORE}
N 6310 -450 6310 -700 {lab=VSTORE}
N 6240 -450 6240 -200 {lab=TIMER}
N 6240 -200 6240 50 {lab=TIMER}
N 6280 -420 6280 -150 {lab=READYB}
N 6280 -150 6280 20 {lab=READYB}
C {sg13g2_pr/sg13_hv_nmos.sym} 6260 50 0 0 {name=MTI1N w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 6280 80 6280 600 {lab=VSS}
N 6280 50 6310 50 {lab=VSS}
N 6310 50 6310 600 {lab=VSS}
N 6280 -150 6340 -150 {lab=READYB}
N 6340 -150 6400 -150 {lab=READYB}
C {sg13g2_pr/cap_cpara.sym} 6340 -90 0 0 {name=CWREADYB model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 6350 -60 0 0 0.15 0.15 {}
N 6340 -150 6340 -120 {lab=READYB}
N 6340 -60 6340 600 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6420 -450 0 0 {name=MTI2P w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {READY driver, long so that its edge stays slow; a 1 um pair stopped
the transient with 'timestep too small' as READY rose} 6450 -520 0 0 0.15 0.15 {}
N 6440 -700 6440 -480 {lab=VSTORE}
N 6440 -450 6470 -450 {lab=VSTORE}
N 6470 -450 6470 -700 {lab=VSTORE}
N 6400 -450 6400 -150 {lab=READYB}
N 6400 -150 6400 50 {lab=READYB}
N 6440 -420 6440 -150 {lab=READY}
N 6440 -150 6440 20 {lab=READY}
C {sg13g2_pr/sg13_hv_nmos.sym} 6420 50 0 0 {name=MTI2N w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 6440 80 6440 600 {lab=VSS}
N 6440 50 6470 50 {lab=VSS}
N 6470 50 6470 600 {lab=VSS}
N 6440 -150 6520 -150 {lab=READY}
N 6520 -150 6600 -150 {lab=READY}
C {sg13g2_pr/cap_cpara.sym} 6520 -90 0 0 {name=CWREADY model=cparasitic C=2f spiceprefix=X}
T {wire estimate, runs to the comparator} 6530 -60 0 0 0.15 0.15 {}
N 6520 -150 6520 -120 {lab=READY}
N 6520 -60 6520 600 {lab=VSS}
C {devices/lab_pin.sym} 6600 -150 0 1 {name=l44 sig_type=std_logic lab=READY}
C {devices/lab_wire.sym} 6000 -200 0 0 {name=l45 sig_type=std_logic lab=TIMER}
C {devices/lab_wire.sym} 6280 -250 0 0 {name=l46 sig_type=std_logic lab=READYB}
