v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ============================================================================
# capbank.sch  Three-bit differential MIM match bank
# ============================================================================} -40 -560 0 0 0.3 0.3 {}
T {Each pair is two MIM in series across RF+ and RF-. The switch sits at the
virtual-ground mid node, so its source and drain see no RF swing and the
rhigh pair holds both at VSS. The drawn rectifier and bank wiring load each
RF node with about 25 fF, so the fixed pair is small and codes 0 to 7 bracket
the optimum at every corner with MIM at 10% either way. Switch widths keep the bank Q above 120 at every corner with 1.0 V on
the gates. The bank loss acts as Q times X in parallel with the 10 kOhm
rectifier input, so a Q of 30 would waste about a third of the power.} -40 -460 0 0 0.25 0.25 {}
T {Fixed pair, 2.0 um MIM: 3 fF differential} 120 -300 0 0 0.2 0.2 {}
T {1 unit: 3.4 um MIM, 10 um switch in 2 fingers} 420 -300 0 0 0.2 0.2 {}
T {2 units: 4.8 um MIM, 20 um switch in 4 fingers} 820 -300 0 0 0.2 0.2 {}
T {4 units: 6.8 um MIM, 40 um switch in 8 fingers} 1220 -300 0 0 0.2 0.2 {}
T {rhigh 0.5 x 160 um, about 470 kOhm, keeps the open-switch loss small} 420 260 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -240 0 0 {name=p1 lab=RFP}
C {devices/iopin.sym} 0 -200 0 0 {name=p2 lab=RFN}
C {devices/iopin.sym} 0 -160 0 0 {name=p3 lab=MATCH0}
C {devices/iopin.sym} 0 -120 0 0 {name=p4 lab=MATCH1}
C {devices/iopin.sym} 0 -80 0 0 {name=p5 lab=MATCH2}
C {devices/iopin.sym} 0 -40 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l1 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l2 sig_type=std_logic lab=MID}
C {sg13g2_pr/cap_cmim.sym} 200 -60 2 0 {name=C2 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -90 0 1 {name=l3 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l4 sig_type=std_logic lab=MID}
C {sg13g2_pr/rhigh.sym} 280 -220 0 0 {name=R7 w=0.5e-6 l=160e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 -250 0 1 {name=l59 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 280 -190 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=C4 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l7 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l8 sig_type=std_logic lab=X0}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -60 0 0 {name=M1
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -90 0 1 {name=l9 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l10 sig_type=std_logic lab=MATCH0}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l11 sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 80 2 0 {name=C5 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 50 0 1 {name=l13 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 500 110 0 1 {name=l14 sig_type=std_logic lab=Y0}
C {sg13g2_pr/rhigh.sym} 600 -120 0 0 {name=R1 w=0.5e-6 l=160e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -150 0 1 {name=l15 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 600 -90 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R2 w=0.5e-6 l=160e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l17 sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} 600 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=C8 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l23 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l24 sig_type=std_logic lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -60 0 0 {name=M2
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -90 0 1 {name=l25 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 860 -60 0 0 {name=l26 sig_type=std_logic lab=MATCH1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l27 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 900 -60 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 80 2 0 {name=C9 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 50 0 1 {name=l29 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 900 110 0 1 {name=l30 sig_type=std_logic lab=Y1}
C {sg13g2_pr/rhigh.sym} 1000 -120 0 0 {name=R3 w=0.5e-6 l=160e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -150 0 1 {name=l31 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1000 -90 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=R4 w=0.5e-6 l=160e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l33 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 0 0 {name=C12 model=cap_cmim w=6.8e-6 l=6.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l39 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l40 sig_type=std_logic lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -60 0 0 {name=M3
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -90 0 1 {name=l41 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1260 -60 0 0 {name=l42 sig_type=std_logic lab=MATCH2}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l43 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 1300 -60 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 80 2 0 {name=C13 model=cap_cmim w=6.8e-6 l=6.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l45 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 1300 110 0 1 {name=l46 sig_type=std_logic lab=Y2}
C {sg13g2_pr/rhigh.sym} 1400 -120 0 0 {name=R5 w=0.5e-6 l=160e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -150 0 1 {name=l47 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1400 -90 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1400 0 0 0 {name=R6 w=0.5e-6 l=160e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l49 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l50 sig_type=std_logic lab=VSS}
