* no bitcell at all
.subckt arbos_colsw VDDC WA WA_N VDD VSS
xmph VDDC WA VDD VDD sg13_lv_pmos w=0.60u l=0.13u
.ends arbos_colsw
