* unequal junctions: the turned device is not the same
.subckt cell A B G VSS
X1 A G B VSS sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=5u l=0.45u
X2 B G A VSS sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=5u l=0.45u
X3 A G B VSS sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=5u l=0.45u
.ends cell
