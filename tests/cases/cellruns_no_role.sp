* a pass gate whose gate is on the bit line
.subckt arbos_bitcell BL BLB WL VDDC VDD VSS
xpdl Q QB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
xpdr QB Q VSS VSS sg13_lv_nmos w=0.40u l=0.13u
xpgl WL BL Q VSS sg13_lv_nmos w=0.20u l=0.13u
xpgr BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u
xpul Q QB VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
xpur QB Q VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
.ends arbos_bitcell
