* three fingers, one of them turned, a dummy and a longer device
.subckt cell A B G VSS
X1 A G B VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u
X2 B G A VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u
X3 VSS VSS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u
X4 A G B VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.26u
X5 A G B VSS sg13_lv_nmos ad=1.7p pd=10.68u
+ as=1.7p ps=10.68u w=5u l=0.13u
X6 A VSS cap_cmim l=7u w=7u
C1 A VSS 1e-15
.ends cell
