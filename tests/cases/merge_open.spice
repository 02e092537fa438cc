* a subcircuit cut off before its end
.subckt cell A B G VSS
X1 A G B VSS sg13_lv_nmos w=5u l=0.13u
