* the subcircuit is never closed
.subckt arbos_bitcell BL BLB WL VDDC VDD VSS
xpdl Q QB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
xpdr QB Q VSS VSS sg13_lv_nmos w=0.40u l=0.13u
