* extracted form of the cell and the switch, devices in another order than the schematic
.subckt arbos_bitcell BL BLB WL VDDC VDD VSS
X0 qb WL BLB VSS sg13_lv_nmos ad=0.104p pd=1.06u as=0.136p ps=1.66u w=0.2u l=0.13u pre_layout=0
X1 VDDC q qb VDD sg13_lv_pmos ad=0.1275p pd=1.7u as=0.102p ps=1.36u w=0.15u l=0.13u pre_layout=0
X2 q qb VSS VSS sg13_lv_nmos ad=0.104p pd=1.06u as=0.22p ps=1.9u w=0.4u l=0.13u pre_layout=0
X3 VSS q qb VSS sg13_lv_nmos ad=0.22p pd=1.9u as=0.104p ps=1.06u w=0.4u l=0.13u pre_layout=0
X4 BL WL q VSS sg13_lv_nmos ad=0.136p pd=1.66u as=0.104p ps=1.06u w=0.2u l=0.13u pre_layout=0
X5 q qb VDDC VDD sg13_lv_pmos ad=0.102p pd=1.36u as=0.1275p ps=1.7u w=0.15u l=0.13u pre_layout=0
Cw0 BL VSS 2.4144e-16
Cw1 q qb 7.405e-17
.ends arbos_bitcell

.subckt arbos_colsw VDDC WA WA_N VDD VSS
X0 VDD VSS VDDC VDD sg13_lv_pmos ad=0.102p pd=1.36u as=0.1005p ps=1.34u w=0.15u l=1u pre_layout=0
X1 VDD WA VDDC VDD sg13_lv_pmos ad=0.219p pd=1.93u as=0.11475p ps=1.035u w=0.6u l=0.13u pre_layout=0
X2 VDDC WA_N VSS VDD sg13_lv_pmos ad=0.11475p pd=1.035u as=0.102p ps=1.36u w=0.15u l=0.3u pre_layout=0
Cw0 VDDC VSS 1.2e-16
.ends arbos_colsw
