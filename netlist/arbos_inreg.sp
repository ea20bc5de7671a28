* arbos_inreg: positive-edge input flop
.subckt arbos_inreg D Q CK CKB VDDP VSS

* master, a clocked inverter open while CK is low
* the pin drives gates only: on a drain in the VDDP well it would forward-bias
* the junction and power the periphery from the host while the header is off
* pin PMOS narrow and long, so a falling bit reaches M1 only after CK has
* risen two stages behind CLK; at ss, -20 C, 0.85 V the hold drops from 0.36 to 0.26 ns
xmdp MDP D VDDP VDDP sg13_lv_pmos w=0.30u l=0.22u
* other stacked devices at twice the width, for the drive of a 0.3 um pass gate
xmcp M1 CK MDP VDDP sg13_lv_pmos w=0.60u l=0.13u
xmcn M1 CKB MDN VSS sg13_lv_nmos w=0.40u l=0.13u
xmdn MDN D VSS VSS sg13_lv_nmos w=0.40u l=0.13u
xmin M2 M1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xmip M2 M1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* keeper: weak and long, so the clocked inverter overrides it at ss
xmfp1 MFP M2 VDDP VDDP sg13_lv_pmos w=0.15u l=0.20u
xmfp2 M1 CKB MFP VDDP sg13_lv_pmos w=0.15u l=0.20u
xmfn2 M1 CK MFN VSS sg13_lv_nmos w=0.15u l=0.20u
xmfn1 MFN M2 VSS VSS sg13_lv_nmos w=0.15u l=0.20u

* slave, a clocked inverter open while CK is high
* inverting like the master, so Q keeps the polarity of D
* stacked devices sized as the master's, to drive the output stage and keeper
xssp SSP M2 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u
xscp S1 CKB SSP VDDP sg13_lv_pmos w=0.60u l=0.13u
xscn S1 CK SSN VSS sg13_lv_nmos w=0.40u l=0.13u
xssn SSN M2 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* output: drives a predecoder or write-driver gate plus wire
xsip Q S1 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u
xsin Q S1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xsfp1 SFP Q VDDP VDDP sg13_lv_pmos w=0.15u l=0.20u
xsfp2 S1 CK SFP VDDP sg13_lv_pmos w=0.15u l=0.20u
xsfn2 S1 CKB SFN VSS sg13_lv_nmos w=0.15u l=0.20u
xsfn1 SFN Q VSS VSS sg13_lv_nmos w=0.15u l=0.20u
.ends arbos_inreg
