* arbos_decoder: 4-to-16 word-line decoder with sleep clamps
.subckt arbos_decoder A0 A1 A2 A3 WLEN ISO WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS

* address complements
xi0p AN0 A0 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u
xi0n AN0 A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xi1p AN1 A1 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u
xi1n AN1 A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xi2p AN2 A2 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u
xi2n AN2 A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xi3p AN3 A3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u
xi3n AN3 A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* predecode A1 A0: NOR2, series pull-up twice the width, each line drives 4 NAND3
xl0ap L0S A1 VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u
xl0bp PL0 A0 L0S VDDP sg13_lv_pmos w=1.20u l=0.13u
xl0an PL0 A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xl0bn PL0 A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xl1ap L1S A1 VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u
xl1bp PL1 AN0 L1S VDDP sg13_lv_pmos w=1.20u l=0.13u
xl1an PL1 A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xl1bn PL1 AN0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xl2ap L2S AN1 VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u
xl2bp PL2 A0 L2S VDDP sg13_lv_pmos w=1.20u l=0.13u
xl2an PL2 AN1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xl2bn PL2 A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xl3ap L3S AN1 VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u
xl3bp PL3 AN0 L3S VDDP sg13_lv_pmos w=1.20u l=0.13u
xl3an PL3 AN1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xl3bn PL3 AN0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* predecode A3 A2
xh0ap H0S A3 VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u
xh0bp PH0 A2 H0S VDDP sg13_lv_pmos w=1.20u l=0.13u
xh0an PH0 A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xh0bn PH0 A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xh1ap H1S A3 VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u
xh1bp PH1 AN2 H1S VDDP sg13_lv_pmos w=1.20u l=0.13u
xh1an PH1 A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xh1bn PH1 AN2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xh2ap H2S AN3 VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u
xh2bp PH2 A2 H2S VDDP sg13_lv_pmos w=1.20u l=0.13u
xh2an PH2 AN3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xh2bn PH2 A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xh3ap H3S AN3 VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u
xh3bp PH3 AN2 H3S VDDP sg13_lv_pmos w=1.20u l=0.13u
xh3an PH3 AN3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xh3bn PH3 AN2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* predecode wire across the 16 rows
xwpl0 PL0 VSS cparasitic c=6f
xwpl1 PL1 VSS cparasitic c=6f
xwpl2 PL2 VSS cparasitic c=6f
xwpl3 PL3 VSS cparasitic c=6f
xwph0 PH0 VSS cparasitic c=6f
xwph1 PH1 VSS cparasitic c=6f
xwph2 PH2 VSS cparasitic c=6f
xwph3 PH3 VSS cparasitic c=6f

* rows: NAND3 of both predecodes and WLEN, then the WL driver
* NAND3 stack 0.6 um so the WL driver input falls in about one inverter delay
* driver 2.0/1.0 um: 32 pass gates and the extracted word line, about 40 fF
* clamp 0.3 um on ISO holds WL at VSS while VDDP is off
xr0ap N0 PL0 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr0bp N0 PH0 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr0cp N0 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr0an N0 PL0 R0S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr0bn R0S1 PH0 R0S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr0cn R0S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr0dp WL0 N0 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr0dn WL0 N0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr0k WL0 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xr1ap N1 PL1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr1bp N1 PH0 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr1cp N1 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr1an N1 PL1 R1S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr1bn R1S1 PH0 R1S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr1cn R1S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr1dp WL1 N1 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr1dn WL1 N1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr1k WL1 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xr2ap N2 PL2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr2bp N2 PH0 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr2cp N2 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr2an N2 PL2 R2S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr2bn R2S1 PH0 R2S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr2cn R2S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr2dp WL2 N2 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr2dn WL2 N2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr2k WL2 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xr3ap N3 PL3 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr3bp N3 PH0 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr3cp N3 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr3an N3 PL3 R3S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr3bn R3S1 PH0 R3S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr3cn R3S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr3dp WL3 N3 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr3dn WL3 N3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr3k WL3 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xr4ap N4 PL0 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr4bp N4 PH1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr4cp N4 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr4an N4 PL0 R4S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr4bn R4S1 PH1 R4S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr4cn R4S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr4dp WL4 N4 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr4dn WL4 N4 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr4k WL4 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xr5ap N5 PL1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr5bp N5 PH1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr5cp N5 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr5an N5 PL1 R5S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr5bn R5S1 PH1 R5S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr5cn R5S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr5dp WL5 N5 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr5dn WL5 N5 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr5k WL5 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xr6ap N6 PL2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr6bp N6 PH1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr6cp N6 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr6an N6 PL2 R6S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr6bn R6S1 PH1 R6S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr6cn R6S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr6dp WL6 N6 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr6dn WL6 N6 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr6k WL6 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xr7ap N7 PL3 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr7bp N7 PH1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr7cp N7 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr7an N7 PL3 R7S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr7bn R7S1 PH1 R7S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr7cn R7S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr7dp WL7 N7 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr7dn WL7 N7 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr7k WL7 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xr8ap N8 PL0 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr8bp N8 PH2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr8cp N8 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr8an N8 PL0 R8S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr8bn R8S1 PH2 R8S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr8cn R8S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr8dp WL8 N8 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr8dn WL8 N8 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr8k WL8 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xr9ap N9 PL1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr9bp N9 PH2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr9cp N9 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr9an N9 PL1 R9S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr9bn R9S1 PH2 R9S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr9cn R9S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr9dp WL9 N9 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr9dn WL9 N9 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr9k WL9 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xr10ap N10 PL2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr10bp N10 PH2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr10cp N10 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr10an N10 PL2 R10S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr10bn R10S1 PH2 R10S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr10cn R10S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr10dp WL10 N10 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr10dn WL10 N10 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr10k WL10 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xr11ap N11 PL3 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr11bp N11 PH2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr11cp N11 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr11an N11 PL3 R11S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr11bn R11S1 PH2 R11S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr11cn R11S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr11dp WL11 N11 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr11dn WL11 N11 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr11k WL11 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xr12ap N12 PL0 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr12bp N12 PH3 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr12cp N12 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr12an N12 PL0 R12S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr12bn R12S1 PH3 R12S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr12cn R12S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr12dp WL12 N12 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr12dn WL12 N12 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr12k WL12 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xr13ap N13 PL1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr13bp N13 PH3 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr13cp N13 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr13an N13 PL1 R13S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr13bn R13S1 PH3 R13S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr13cn R13S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr13dp WL13 N13 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr13dn WL13 N13 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr13k WL13 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xr14ap N14 PL2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr14bp N14 PH3 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr14cp N14 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr14an N14 PL2 R14S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr14bn R14S1 PH3 R14S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr14cn R14S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr14dp WL14 N14 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr14dn WL14 N14 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr14k WL14 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xr15ap N15 PL3 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr15bp N15 PH3 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr15cp N15 WLEN VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xr15an N15 PL3 R15S1 VSS sg13_lv_nmos w=0.60u l=0.13u
xr15bn R15S1 PH3 R15S2 VSS sg13_lv_nmos w=0.60u l=0.13u
xr15cn R15S2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xr15dp WL15 N15 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
xr15dn WL15 N15 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
xr15k WL15 ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends arbos_decoder
