* arbos_periph: the ARBOS macro but its cell array: control, power switch, decoder,
* column periphery and isolation, with the array's bit lines, word lines and assist
* controls as ports; arbos_top joins it to arbos_array
.subckt arbos_periph VDD VSS VDDSEQ CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RESET_N READY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WA WA_N

* always-on control and power switch
xseq CLK SLEEP RESET_N HDR_N0 HDR_N1 HDR_N2 HDR_N3 ISO PRE_HOLD READY VDDSEQ VSS arbos_seq
xhdr HDR_N0 HDR_N1 HDR_N2 HDR_N3 VDDP VDD VSS arbos_header
xwhdr VDDP VSS cparasitic c=50f

* clocking and timing
xctrl CLK EN READY EN_Q WE_Q PRE_HOLD SAET WEND ENG CK CKB PRE_N WLEN WEN WAP SAE VDDP VSS arbos_ctrl
xsaed WLEN SAET WEN WEND VDDP VSS arbos_saedelay

* input flops
xren ENG EN_Q CK CKB VDDP VSS arbos_inreg
xrwe WE WE_Q CK CKB VDDP VSS arbos_inreg
xra0 A0 AQ0 CK CKB VDDP VSS arbos_inreg
xra1 A1 AQ1 CK CKB VDDP VSS arbos_inreg
xra2 A2 AQ2 CK CKB VDDP VSS arbos_inreg
xra3 A3 AQ3 CK CKB VDDP VSS arbos_inreg
xrd0 D0 DQ0 CK CKB VDDP VSS arbos_inreg
xrd1 D1 DQ1 CK CKB VDDP VSS arbos_inreg
xrd2 D2 DQ2 CK CKB VDDP VSS arbos_inreg
xrd3 D3 DQ3 CK CKB VDDP VSS arbos_inreg
xrd4 D4 DQ4 CK CKB VDDP VSS arbos_inreg
xrd5 D5 DQ5 CK CKB VDDP VSS arbos_inreg
xrd6 D6 DQ6 CK CKB VDDP VSS arbos_inreg
xrd7 D7 DQ7 CK CKB VDDP VSS arbos_inreg
xrd8 D8 DQ8 CK CKB VDDP VSS arbos_inreg
xrd9 D9 DQ9 CK CKB VDDP VSS arbos_inreg
xrd10 D10 DQ10 CK CKB VDDP VSS arbos_inreg
xrd11 D11 DQ11 CK CKB VDDP VSS arbos_inreg
xrd12 D12 DQ12 CK CKB VDDP VSS arbos_inreg
xrd13 D13 DQ13 CK CKB VDDP VSS arbos_inreg
xrd14 D14 DQ14 CK CKB VDDP VSS arbos_inreg
xrd15 D15 DQ15 CK CKB VDDP VSS arbos_inreg

* decoder
xdec AQ0 AQ1 AQ2 AQ3 WLEN ISO WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS arbos_decoder

* column periphery
xpc0 BL0 BLB0 PRE_N VDDP arbos_precharge
xwd0 BL0 BLB0 DQ0 WEN VDDP VSS arbos_writedrv
xsa0 BL0 BLB0 SAE ISO QP0 VDDP VSS arbos_senseamp
xpc1 BL1 BLB1 PRE_N VDDP arbos_precharge
xwd1 BL1 BLB1 DQ1 WEN VDDP VSS arbos_writedrv
xsa1 BL1 BLB1 SAE ISO QP1 VDDP VSS arbos_senseamp
xpc2 BL2 BLB2 PRE_N VDDP arbos_precharge
xwd2 BL2 BLB2 DQ2 WEN VDDP VSS arbos_writedrv
xsa2 BL2 BLB2 SAE ISO QP2 VDDP VSS arbos_senseamp
xpc3 BL3 BLB3 PRE_N VDDP arbos_precharge
xwd3 BL3 BLB3 DQ3 WEN VDDP VSS arbos_writedrv
xsa3 BL3 BLB3 SAE ISO QP3 VDDP VSS arbos_senseamp
xpc4 BL4 BLB4 PRE_N VDDP arbos_precharge
xwd4 BL4 BLB4 DQ4 WEN VDDP VSS arbos_writedrv
xsa4 BL4 BLB4 SAE ISO QP4 VDDP VSS arbos_senseamp
xpc5 BL5 BLB5 PRE_N VDDP arbos_precharge
xwd5 BL5 BLB5 DQ5 WEN VDDP VSS arbos_writedrv
xsa5 BL5 BLB5 SAE ISO QP5 VDDP VSS arbos_senseamp
xpc6 BL6 BLB6 PRE_N VDDP arbos_precharge
xwd6 BL6 BLB6 DQ6 WEN VDDP VSS arbos_writedrv
xsa6 BL6 BLB6 SAE ISO QP6 VDDP VSS arbos_senseamp
xpc7 BL7 BLB7 PRE_N VDDP arbos_precharge
xwd7 BL7 BLB7 DQ7 WEN VDDP VSS arbos_writedrv
xsa7 BL7 BLB7 SAE ISO QP7 VDDP VSS arbos_senseamp
xpc8 BL8 BLB8 PRE_N VDDP arbos_precharge
xwd8 BL8 BLB8 DQ8 WEN VDDP VSS arbos_writedrv
xsa8 BL8 BLB8 SAE ISO QP8 VDDP VSS arbos_senseamp
xpc9 BL9 BLB9 PRE_N VDDP arbos_precharge
xwd9 BL9 BLB9 DQ9 WEN VDDP VSS arbos_writedrv
xsa9 BL9 BLB9 SAE ISO QP9 VDDP VSS arbos_senseamp
xpc10 BL10 BLB10 PRE_N VDDP arbos_precharge
xwd10 BL10 BLB10 DQ10 WEN VDDP VSS arbos_writedrv
xsa10 BL10 BLB10 SAE ISO QP10 VDDP VSS arbos_senseamp
xpc11 BL11 BLB11 PRE_N VDDP arbos_precharge
xwd11 BL11 BLB11 DQ11 WEN VDDP VSS arbos_writedrv
xsa11 BL11 BLB11 SAE ISO QP11 VDDP VSS arbos_senseamp
xpc12 BL12 BLB12 PRE_N VDDP arbos_precharge
xwd12 BL12 BLB12 DQ12 WEN VDDP VSS arbos_writedrv
xsa12 BL12 BLB12 SAE ISO QP12 VDDP VSS arbos_senseamp
xpc13 BL13 BLB13 PRE_N VDDP arbos_precharge
xwd13 BL13 BLB13 DQ13 WEN VDDP VSS arbos_writedrv
xsa13 BL13 BLB13 SAE ISO QP13 VDDP VSS arbos_senseamp
xpc14 BL14 BLB14 PRE_N VDDP arbos_precharge
xwd14 BL14 BLB14 DQ14 WEN VDDP VSS arbos_writedrv
xsa14 BL14 BLB14 SAE ISO QP14 VDDP VSS arbos_senseamp
xpc15 BL15 BLB15 PRE_N VDDP arbos_precharge
xwd15 BL15 BLB15 DQ15 WEN VDDP VSS arbos_writedrv
xsa15 BL15 BLB15 SAE ISO QP15 VDDP VSS arbos_senseamp

* isolation into the VDD domain
xiso WAP ISO QP0 QP1 QP2 QP3 QP4 QP5 QP6 QP7 QP8 QP9 QP10 QP11 QP12 QP13 QP14 QP15 WA WA_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS arbos_iso
.ends arbos_periph
