v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ============================================================================
# rect.sch  Two-stage Kotani rectifier with its capacitors
# ============================================================================} 0 -620 0 0 0.3 0.3 {}
T {Minimum lv length for the least gate charge at 2.45 GHz. Widths give about
10 kOhm differential input for the two stages at 0.8 V differential amplitude,
and each device drops under 0.13 V at 10.6 uA with its gate at the peak.} 0 -520 0 0 0.25 0.25 {}
T {Stage 1, DC-coupled to the RF nodes} 200 -420 0 0 0.25 0.25 {}
T {Stage 2, stacked on MID} 1200 -420 0 0 0.25 0.25 {}
T {NMOS 1.5 um: input resistance near 10 kOhm} 200 40 0 0 0.2 0.2 {}
T {PMOS 3 um, two fingers: hole mobility is about half} 200 70 0 0 0.2 0.2 {}
T {1.9 pF holds the stage-1
ripple under 10 mV at 20 uA} 860 -420 0 0 0.2 0.2 {}
T {0.6 pF each, twenty times the
stage-2 input capacitance} 860 -140 0 0 0.2 0.2 {}
T {1.9 pF filters the carrier
before the pin} 1760 -420 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -360 0 0 {name=p1 lab=RFP}
C {devices/iopin.sym} 40 -320 0 0 {name=p2 lab=RFN}
C {devices/iopin.sym} 40 -280 0 0 {name=p3 lab=VSTORE}
C {devices/iopin.sym} 40 -240 0 0 {name=p4 lab=VSS}
N 240 -300 240 -100 {lab=RFP}
N 240 -300 280 -300 {lab=RFP}
N 240 -100 280 -100 {lab=RFP}
N 200 -200 240 -200 {lab=RFP}
N 240 -200 520 -200 {lab=RFP}
N 520 -270 520 -130 {lab=RFP}
N 320 -270 320 -130 {lab=RFN}
N 440 -300 440 -100 {lab=RFN}
N 440 -300 480 -300 {lab=RFN}
N 440 -100 480 -100 {lab=RFN}
N 320 -220 440 -220 {lab=RFN}
N 320 -70 320 -40 {lab=VSS}
N 520 -70 520 -40 {lab=VSS}
N 320 -40 520 -40 {lab=VSS}
N 320 -100 350 -100 {lab=VSS}
N 350 -100 350 -10 {lab=VSS}
N 520 -100 550 -100 {lab=VSS}
N 550 -100 550 -10 {lab=VSS}
N 320 -10 550 -10 {lab=VSS}
N 320 -330 320 -360 {lab=MID}
N 520 -330 520 -360 {lab=MID}
N 320 -360 550 -360 {lab=MID}
N 320 -300 350 -300 {lab=MID}
N 350 -300 350 -360 {lab=MID}
N 520 -300 550 -300 {lab=MID}
N 550 -300 550 -360 {lab=MID}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M3
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M4
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l1 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l2 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l5 sig_type=std_logic lab=MID}
N 1240 -300 1240 -100 {lab=INP2}
N 1240 -300 1280 -300 {lab=INP2}
N 1240 -100 1280 -100 {lab=INP2}
N 1200 -200 1240 -200 {lab=INP2}
N 1240 -200 1520 -200 {lab=INP2}
N 1520 -270 1520 -130 {lab=INP2}
N 1320 -270 1320 -130 {lab=INN2}
N 1440 -300 1440 -100 {lab=INN2}
N 1440 -300 1480 -300 {lab=INN2}
N 1440 -100 1480 -100 {lab=INN2}
N 1320 -220 1440 -220 {lab=INN2}
N 1320 -70 1320 -40 {lab=MID}
N 1520 -70 1520 -40 {lab=MID}
N 1320 -40 1520 -40 {lab=MID}
N 1320 -100 1350 -100 {lab=VSS}
N 1350 -100 1350 -10 {lab=VSS}
N 1520 -100 1550 -100 {lab=VSS}
N 1550 -100 1550 -10 {lab=VSS}
N 1320 -10 1550 -10 {lab=VSS}
N 1320 -330 1320 -360 {lab=VSTORE}
N 1520 -330 1520 -360 {lab=VSTORE}
N 1320 -360 1550 -360 {lab=VSTORE}
N 1320 -300 1350 -300 {lab=VSTORE}
N 1350 -300 1350 -360 {lab=VSTORE}
N 1520 -300 1550 -300 {lab=VSTORE}
N 1550 -300 1550 -360 {lab=VSTORE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=M5
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=M6
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M7
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M8
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l21 sig_type=std_logic lab=INP2}
C {devices/lab_pin.sym} 1440 -100 0 1 {name=l22 sig_type=std_logic lab=INN2}
C {devices/lab_pin.sym} 1320 -40 0 0 {name=l23 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1320 -10 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -360 0 0 {name=l25 sig_type=std_logic lab=VSTORE}
C {sg13g2_pr/cap_cmim.sym} 880 -300 0 0 {name=C21 model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 -330 0 1 {name=l41 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 880 -270 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 880 -200 0 0 {name=C22 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 -230 0 0 {name=l43 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 880 -170 0 0 {name=l44 sig_type=std_logic lab=INP2}
C {sg13g2_pr/cap_cmim.sym} 960 -200 0 0 {name=C23 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -230 0 1 {name=l45 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 960 -170 0 1 {name=l46 sig_type=std_logic lab=INN2}
C {sg13g2_pr/cap_cmim.sym} 1780 -300 0 0 {name=C27 model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -330 0 1 {name=l53 sig_type=std_logic lab=VSTORE}
C {devices/lab_pin.sym} 1780 -270 0 1 {name=l54 sig_type=std_logic lab=VSS}
