* switch whose header gate is tied to VSS, so it takes the keeper's role a second time
.subckt arbos_colsw VDDC WA WA_N VDD VSS
xmph VDDC VSS VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xmpc VSS WA_N VDDC VDD sg13_lv_pmos w=0.15u l=0.30u
xmpk VDDC VSS VDD VDD sg13_lv_pmos w=0.15u l=1.00u
.ends arbos_colsw
