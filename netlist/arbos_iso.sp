* arbos_iso: isolation of the periphery outputs into the VDD domain
.subckt arbos_iso WAP ISO QP0 QP1 QP2 QP3 QP4 QP5 QP6 QP7 QP8 QP9 QP10 QP11 QP12 QP13 QP14 QP15 WA WA_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

xinp ISON ISO VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xinn ISON ISO VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xwison ISON VSS cparasitic c=8f

* assist controls: ISO forces WA low and WA_N high, so every column sits on VDD
xtap WAT WAP VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xtbp WAT ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xtan WAT WAP WTS VSS sg13_lv_nmos w=0.60u l=0.13u
xtbn WTS ISON VSS VSS sg13_lv_nmos w=0.60u l=0.13u
* WA: 16 MPH gates and 27 fF of extracted wire across the 63.4 um array; VDDC is
* back within 5% of VDD 0.42 ns after WA falls at fs, against 0.45 ns allowed
xwap WA WAT VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2
xwan WA WAT VSS VSS sg13_lv_nmos w=1.20u l=0.13u
xwnp WATB WAT VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xwnn WATB WAT VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* WA_N: 16 MPC gates and 25 fF of extracted wire; it rises a stage after WA falls,
* so MPC still conducts for a moment when MPH turns on
xwbp WA_N WATB VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2
xwbn WA_N WATB VSS VSS sg13_lv_nmos w=1.20u l=0.13u

* outputs: NAND with ISON then an inverter sized for a standard-cell input and wire
xq0ap QN0 QP0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq0bp QN0 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq0an QN0 QP0 QS0 VSS sg13_lv_nmos w=0.30u l=0.13u
xq0bn QS0 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq0cp Q0 QN0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq0cn Q0 QN0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq1ap QN1 QP1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq1bp QN1 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq1an QN1 QP1 QS1 VSS sg13_lv_nmos w=0.30u l=0.13u
xq1bn QS1 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq1cp Q1 QN1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq1cn Q1 QN1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq2ap QN2 QP2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq2bp QN2 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq2an QN2 QP2 QS2 VSS sg13_lv_nmos w=0.30u l=0.13u
xq2bn QS2 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq2cp Q2 QN2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq2cn Q2 QN2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq3ap QN3 QP3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq3bp QN3 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq3an QN3 QP3 QS3 VSS sg13_lv_nmos w=0.30u l=0.13u
xq3bn QS3 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq3cp Q3 QN3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq3cn Q3 QN3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq4ap QN4 QP4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq4bp QN4 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq4an QN4 QP4 QS4 VSS sg13_lv_nmos w=0.30u l=0.13u
xq4bn QS4 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq4cp Q4 QN4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq4cn Q4 QN4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq5ap QN5 QP5 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq5bp QN5 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq5an QN5 QP5 QS5 VSS sg13_lv_nmos w=0.30u l=0.13u
xq5bn QS5 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq5cp Q5 QN5 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq5cn Q5 QN5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq6ap QN6 QP6 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq6bp QN6 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq6an QN6 QP6 QS6 VSS sg13_lv_nmos w=0.30u l=0.13u
xq6bn QS6 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq6cp Q6 QN6 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq6cn Q6 QN6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq7ap QN7 QP7 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq7bp QN7 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq7an QN7 QP7 QS7 VSS sg13_lv_nmos w=0.30u l=0.13u
xq7bn QS7 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq7cp Q7 QN7 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq7cn Q7 QN7 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq8ap QN8 QP8 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq8bp QN8 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq8an QN8 QP8 QS8 VSS sg13_lv_nmos w=0.30u l=0.13u
xq8bn QS8 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq8cp Q8 QN8 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq8cn Q8 QN8 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq9ap QN9 QP9 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq9bp QN9 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq9an QN9 QP9 QS9 VSS sg13_lv_nmos w=0.30u l=0.13u
xq9bn QS9 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq9cp Q9 QN9 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq9cn Q9 QN9 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq10ap QN10 QP10 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq10bp QN10 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq10an QN10 QP10 QS10 VSS sg13_lv_nmos w=0.30u l=0.13u
xq10bn QS10 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq10cp Q10 QN10 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq10cn Q10 QN10 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq11ap QN11 QP11 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq11bp QN11 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq11an QN11 QP11 QS11 VSS sg13_lv_nmos w=0.30u l=0.13u
xq11bn QS11 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq11cp Q11 QN11 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq11cn Q11 QN11 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq12ap QN12 QP12 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq12bp QN12 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq12an QN12 QP12 QS12 VSS sg13_lv_nmos w=0.30u l=0.13u
xq12bn QS12 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq12cp Q12 QN12 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq12cn Q12 QN12 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq13ap QN13 QP13 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq13bp QN13 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq13an QN13 QP13 QS13 VSS sg13_lv_nmos w=0.30u l=0.13u
xq13bn QS13 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq13cp Q13 QN13 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq13cn Q13 QN13 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq14ap QN14 QP14 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq14bp QN14 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq14an QN14 QP14 QS14 VSS sg13_lv_nmos w=0.30u l=0.13u
xq14bn QS14 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq14cp Q14 QN14 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq14cn Q14 QN14 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq15ap QN15 QP15 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq15bp QN15 ISON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq15an QN15 QP15 QS15 VSS sg13_lv_nmos w=0.30u l=0.13u
xq15bn QS15 ISON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xq15cp Q15 QN15 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xq15cn Q15 QN15 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends arbos_iso
