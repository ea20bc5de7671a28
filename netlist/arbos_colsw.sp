* arbos_colsw: cell-supply collapse switch of one column
.subckt arbos_colsw VDDC WA WA_N VDD VSS
* header: restores VDDC of 16 cells to 95% within 0.42 ns of WA falling at fs, through arbos_iso
xmph VDDC WA VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* collapse device: minimum width for sleep leakage, l=0.30u holds V_COL about 0.1 V under the I_W knee
xmpc VSS WA_N VDDC VDD sg13_lv_pmos w=0.15u l=0.30u
* keeper: long channel, sets V_COL against MPC and keeps its current near 3 uA
xmpk VDDC VSS VDD VDD sg13_lv_pmos w=0.15u l=1.00u
.ends arbos_colsw
