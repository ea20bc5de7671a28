collapse: one write into a column under cell-supply collapse, product cell and weak cell
.param rise_ns = 0.1
.param t_edge = 1n
.param t_fall = {t_edge + period_ns * 0.5n}

* column a holds product cells, column b has a weak cell at the written row
* the weak cell has every threshold moved by 4 sigma of kit mismatch in the
* direction that slows the write, 4 * a / sqrt(w l) with a = 3.9 mv um (nmos)
* and 2.2 mv um (pmos)
.param shift_pg = {4 * 3.9m / sqrt(0.20 * 0.13)}
.param shift_pd = {4 * 3.9m / sqrt(0.40 * 0.13)}
.param shift_pu = {4 * 2.2m / sqrt(0.15 * 0.13)}

* copy of arbos_bitcell with a source in series with each gate, because the
* kit devices take no threshold shift; a negative source weakens an nmos and
* strengthens a pmos; the cell holds q high and is written to q low, so pdl,
* pgl, pgr and pur are weakened and pdr and pul strengthened
.subckt weak_bitcell BL BLB WL VDDC VDD VSS
vtpdl gpdl QB {-shift_pd}
xpdl Q gpdl VSS VSS sg13_lv_nmos w=0.40u l=0.13u
vtpdr gpdr Q {shift_pd}
xpdr QB gpdr VSS VSS sg13_lv_nmos w=0.40u l=0.13u
vtpgl gpgl WL {-shift_pg}
xpgl BL gpgl Q VSS sg13_lv_nmos w=0.20u l=0.13u
vtpgr gpgr WL {-shift_pg}
xpgr BLB gpgr QB VSS sg13_lv_nmos w=0.20u l=0.13u
vtpul gpul QB {-shift_pu}
xpul Q gpul VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
vtpur gpur Q {shift_pu}
xpur QB gpur VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
.ends weak_bitcell

* copy of the inverter that the written node QB drives, with the cell's own
* shifts and its gate on its drain, so OUT sits at the switching point. Its
* supply follows VDDC through a unity vcvs, which gives the switching point
* at the cell supply of each moment and draws nothing from VDDC.
.subckt partner_inverter OUT VDDC VDD VSS shift_n=0 shift_p=0
esup sup VSS VDDC VSS 1
vtn gn OUT {shift_n}
xn OUT gn VSS VSS sg13_lv_nmos w=0.40u l=0.13u
vtp gp OUT {shift_p}
xp OUT gp sup VDD sg13_lv_pmos w=0.15u l=0.13u
.ends partner_inverter

* supplies
vsup vdd 0 {vdd}
vperiph vddp 0 {vdd}

* clock: one rising edge, the falling edge half a period later
vclk clk_in 0 pwl(0 0 {t_edge} 0 {t_edge + rise_ns * 1n} {vdd} {t_fall} {vdd} {t_fall + rise_ns * 1n} 0)
xbclk clk clk_in vdd 0 sg13g2_buf_4

* flop outputs and sequencer levels of a write to word 0 with data 0
xtiehi hi vddp 0 sg13g2_tiehi
xtielo lo vddp 0 sg13g2_tielo
xtieiso iso vdd 0 sg13g2_tielo

* control, assist pulse, decoder and isolation as in the macro
xctrl clk hi hi hi hi lo saet wend eng ck ckb pre_n wlen wen wap sae vddp 0 arbos_ctrl
xsaed wlen saet wen wend vddp 0 arbos_saedelay
xdec lo lo lo lo wlen iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd 0 arbos_decoder
xiso wap iso qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11 qp12 qp13 qp14 qp15 wa wa_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 arbos_iso

* the 22 input flops on CK and CKB, outputs unused, as the tie cells stand in for them
xflop0 lo flop_q0 ck ckb vddp 0 arbos_inreg
xflop1 lo flop_q1 ck ckb vddp 0 arbos_inreg
xflop2 lo flop_q2 ck ckb vddp 0 arbos_inreg
xflop3 lo flop_q3 ck ckb vddp 0 arbos_inreg
xflop4 lo flop_q4 ck ckb vddp 0 arbos_inreg
xflop5 lo flop_q5 ck ckb vddp 0 arbos_inreg
xflop6 lo flop_q6 ck ckb vddp 0 arbos_inreg
xflop7 lo flop_q7 ck ckb vddp 0 arbos_inreg
xflop8 lo flop_q8 ck ckb vddp 0 arbos_inreg
xflop9 lo flop_q9 ck ckb vddp 0 arbos_inreg
xflop10 lo flop_q10 ck ckb vddp 0 arbos_inreg
xflop11 lo flop_q11 ck ckb vddp 0 arbos_inreg
xflop12 lo flop_q12 ck ckb vddp 0 arbos_inreg
xflop13 lo flop_q13 ck ckb vddp 0 arbos_inreg
xflop14 lo flop_q14 ck ckb vddp 0 arbos_inreg
xflop15 lo flop_q15 ck ckb vddp 0 arbos_inreg
xflop16 lo flop_q16 ck ckb vddp 0 arbos_inreg
xflop17 lo flop_q17 ck ckb vddp 0 arbos_inreg
xflop18 lo flop_q18 ck ckb vddp 0 arbos_inreg
xflop19 lo flop_q19 ck ckb vddp 0 arbos_inreg
xflop20 lo flop_q20 ck ckb vddp 0 arbos_inreg
xflop21 lo flop_q21 ck ckb vddp 0 arbos_inreg

* extracted array, whose wiring is every load of the word lines, bit lines, VDDC and
* assist controls; column 0 holds the written product cell. The weak column is built
* beside it from extracted cells and takes column 15's periphery, so the word lines, WA
* and WA_N carry one column more than the macro, and bit lines 15 sit at VDDP.
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 vddp
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 vddp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wa wa_n vdd 0 arbos_array

* column periphery of array columns 0 to 14, all written with data 0
xpc0 bl0 blb0 pre_n vddp arbos_precharge
xwd0 bl0 blb0 lo wen vddp 0 arbos_writedrv
xsa0 bl0 blb0 sae iso qp0 vddp 0 arbos_senseamp
xpc1 bl1 blb1 pre_n vddp arbos_precharge
xwd1 bl1 blb1 lo wen vddp 0 arbos_writedrv
xsa1 bl1 blb1 sae iso qp1 vddp 0 arbos_senseamp
xpc2 bl2 blb2 pre_n vddp arbos_precharge
xwd2 bl2 blb2 lo wen vddp 0 arbos_writedrv
xsa2 bl2 blb2 sae iso qp2 vddp 0 arbos_senseamp
xpc3 bl3 blb3 pre_n vddp arbos_precharge
xwd3 bl3 blb3 lo wen vddp 0 arbos_writedrv
xsa3 bl3 blb3 sae iso qp3 vddp 0 arbos_senseamp
xpc4 bl4 blb4 pre_n vddp arbos_precharge
xwd4 bl4 blb4 lo wen vddp 0 arbos_writedrv
xsa4 bl4 blb4 sae iso qp4 vddp 0 arbos_senseamp
xpc5 bl5 blb5 pre_n vddp arbos_precharge
xwd5 bl5 blb5 lo wen vddp 0 arbos_writedrv
xsa5 bl5 blb5 sae iso qp5 vddp 0 arbos_senseamp
xpc6 bl6 blb6 pre_n vddp arbos_precharge
xwd6 bl6 blb6 lo wen vddp 0 arbos_writedrv
xsa6 bl6 blb6 sae iso qp6 vddp 0 arbos_senseamp
xpc7 bl7 blb7 pre_n vddp arbos_precharge
xwd7 bl7 blb7 lo wen vddp 0 arbos_writedrv
xsa7 bl7 blb7 sae iso qp7 vddp 0 arbos_senseamp
xpc8 bl8 blb8 pre_n vddp arbos_precharge
xwd8 bl8 blb8 lo wen vddp 0 arbos_writedrv
xsa8 bl8 blb8 sae iso qp8 vddp 0 arbos_senseamp
xpc9 bl9 blb9 pre_n vddp arbos_precharge
xwd9 bl9 blb9 lo wen vddp 0 arbos_writedrv
xsa9 bl9 blb9 sae iso qp9 vddp 0 arbos_senseamp
xpc10 bl10 blb10 pre_n vddp arbos_precharge
xwd10 bl10 blb10 lo wen vddp 0 arbos_writedrv
xsa10 bl10 blb10 sae iso qp10 vddp 0 arbos_senseamp
xpc11 bl11 blb11 pre_n vddp arbos_precharge
xwd11 bl11 blb11 lo wen vddp 0 arbos_writedrv
xsa11 bl11 blb11 sae iso qp11 vddp 0 arbos_senseamp
xpc12 bl12 blb12 pre_n vddp arbos_precharge
xwd12 bl12 blb12 lo wen vddp 0 arbos_writedrv
xsa12 bl12 blb12 sae iso qp12 vddp 0 arbos_senseamp
xpc13 bl13 blb13 pre_n vddp arbos_precharge
xwd13 bl13 blb13 lo wen vddp 0 arbos_writedrv
xsa13 bl13 blb13 sae iso qp13 vddp 0 arbos_senseamp
xpc14 bl14 blb14 pre_n vddp arbos_precharge
xwd14 bl14 blb14 lo wen vddp 0 arbos_writedrv
xsa14 bl14 blb14 sae iso qp14 vddp 0 arbos_senseamp

* weak column, weak cell on word 0
xpcweak blweak blbweak pre_n vddp arbos_precharge
xwdweak blweak blbweak lo wen vddp 0 arbos_writedrv
xsaweak blweak blbweak sae iso qp15 vddp 0 arbos_senseamp
xswweak vddcweak wa wa_n vdd 0 arbos_colsw
xw0 blweak blbweak wl0 vddcweak vdd 0 weak_bitcell
xw1 blweak blbweak wl1 vddcweak vdd 0 arbos_bitcell
xw2 blweak blbweak wl2 vddcweak vdd 0 arbos_bitcell
xw3 blweak blbweak wl3 vddcweak vdd 0 arbos_bitcell
xw4 blweak blbweak wl4 vddcweak vdd 0 arbos_bitcell
xw5 blweak blbweak wl5 vddcweak vdd 0 arbos_bitcell
xw6 blweak blbweak wl6 vddcweak vdd 0 arbos_bitcell
xw7 blweak blbweak wl7 vddcweak vdd 0 arbos_bitcell
xw8 blweak blbweak wl8 vddcweak vdd 0 arbos_bitcell
xw9 blweak blbweak wl9 vddcweak vdd 0 arbos_bitcell
xw10 blweak blbweak wl10 vddcweak vdd 0 arbos_bitcell
xw11 blweak blbweak wl11 vddcweak vdd 0 arbos_bitcell
xw12 blweak blbweak wl12 vddcweak vdd 0 arbos_bitcell
xw13 blweak blbweak wl13 vddcweak vdd 0 arbos_bitcell
xw14 blweak blbweak wl14 vddcweak vdd 0 arbos_bitcell
xw15 blweak blbweak wl15 vddcweak vdd 0 arbos_bitcell

* switching points of the partners of the written nodes; column 0's VDDC is read
* inside the array
xspa spa xarr.vddc0 vdd 0 partner_inverter
xspb spb vddcweak vdd 0 partner_inverter shift_n={-shift_pd} shift_p={-shift_pu}

* unloaded switch held in its write state, the level that the hold and nwrite
* benches judge their cells at
xswref vddcref vdd 0 vdd 0 arbos_colsw

* initial data
* every word-0 cell holds 1 and is written to 0, the other rows alternate so
* that both states load each column; a symmetric cell left to the operating
* point can settle at its metastable point, so every cell gets its state here
.ic v(xarr.xc0_0.q)={vdd} v(xarr.xc0_0.qb)=0 v(xarr.xc0_1.q)={vdd} v(xarr.xc0_1.qb)=0 v(xarr.xc0_2.q)={vdd} v(xarr.xc0_2.qb)=0 v(xarr.xc0_3.q)={vdd} v(xarr.xc0_3.qb)=0 v(xarr.xc0_4.q)={vdd} v(xarr.xc0_4.qb)=0 v(xarr.xc0_5.q)={vdd} v(xarr.xc0_5.qb)=0 v(xarr.xc0_6.q)={vdd} v(xarr.xc0_6.qb)=0 v(xarr.xc0_7.q)={vdd} v(xarr.xc0_7.qb)=0
.ic v(xarr.xc0_8.q)={vdd} v(xarr.xc0_8.qb)=0 v(xarr.xc0_9.q)={vdd} v(xarr.xc0_9.qb)=0 v(xarr.xc0_10.q)={vdd} v(xarr.xc0_10.qb)=0 v(xarr.xc0_11.q)={vdd} v(xarr.xc0_11.qb)=0 v(xarr.xc0_12.q)={vdd} v(xarr.xc0_12.qb)=0 v(xarr.xc0_13.q)={vdd} v(xarr.xc0_13.qb)=0 v(xarr.xc0_14.q)={vdd} v(xarr.xc0_14.qb)=0 v(xarr.xc0_15.q)={vdd} v(xarr.xc0_15.qb)=0
.ic v(xarr.xc1_0.q)=0 v(xarr.xc1_0.qb)={vdd} v(xarr.xc1_1.q)=0 v(xarr.xc1_1.qb)={vdd} v(xarr.xc1_2.q)=0 v(xarr.xc1_2.qb)={vdd} v(xarr.xc1_3.q)=0 v(xarr.xc1_3.qb)={vdd} v(xarr.xc1_4.q)=0 v(xarr.xc1_4.qb)={vdd} v(xarr.xc1_5.q)=0 v(xarr.xc1_5.qb)={vdd} v(xarr.xc1_6.q)=0 v(xarr.xc1_6.qb)={vdd} v(xarr.xc1_7.q)=0 v(xarr.xc1_7.qb)={vdd}
.ic v(xarr.xc1_8.q)=0 v(xarr.xc1_8.qb)={vdd} v(xarr.xc1_9.q)=0 v(xarr.xc1_9.qb)={vdd} v(xarr.xc1_10.q)=0 v(xarr.xc1_10.qb)={vdd} v(xarr.xc1_11.q)=0 v(xarr.xc1_11.qb)={vdd} v(xarr.xc1_12.q)=0 v(xarr.xc1_12.qb)={vdd} v(xarr.xc1_13.q)=0 v(xarr.xc1_13.qb)={vdd} v(xarr.xc1_14.q)=0 v(xarr.xc1_14.qb)={vdd} v(xarr.xc1_15.q)=0 v(xarr.xc1_15.qb)={vdd}
.ic v(xarr.xc2_0.q)={vdd} v(xarr.xc2_0.qb)=0 v(xarr.xc2_1.q)={vdd} v(xarr.xc2_1.qb)=0 v(xarr.xc2_2.q)={vdd} v(xarr.xc2_2.qb)=0 v(xarr.xc2_3.q)={vdd} v(xarr.xc2_3.qb)=0 v(xarr.xc2_4.q)={vdd} v(xarr.xc2_4.qb)=0 v(xarr.xc2_5.q)={vdd} v(xarr.xc2_5.qb)=0 v(xarr.xc2_6.q)={vdd} v(xarr.xc2_6.qb)=0 v(xarr.xc2_7.q)={vdd} v(xarr.xc2_7.qb)=0
.ic v(xarr.xc2_8.q)={vdd} v(xarr.xc2_8.qb)=0 v(xarr.xc2_9.q)={vdd} v(xarr.xc2_9.qb)=0 v(xarr.xc2_10.q)={vdd} v(xarr.xc2_10.qb)=0 v(xarr.xc2_11.q)={vdd} v(xarr.xc2_11.qb)=0 v(xarr.xc2_12.q)={vdd} v(xarr.xc2_12.qb)=0 v(xarr.xc2_13.q)={vdd} v(xarr.xc2_13.qb)=0 v(xarr.xc2_14.q)={vdd} v(xarr.xc2_14.qb)=0 v(xarr.xc2_15.q)={vdd} v(xarr.xc2_15.qb)=0
.ic v(xarr.xc3_0.q)=0 v(xarr.xc3_0.qb)={vdd} v(xarr.xc3_1.q)=0 v(xarr.xc3_1.qb)={vdd} v(xarr.xc3_2.q)=0 v(xarr.xc3_2.qb)={vdd} v(xarr.xc3_3.q)=0 v(xarr.xc3_3.qb)={vdd} v(xarr.xc3_4.q)=0 v(xarr.xc3_4.qb)={vdd} v(xarr.xc3_5.q)=0 v(xarr.xc3_5.qb)={vdd} v(xarr.xc3_6.q)=0 v(xarr.xc3_6.qb)={vdd} v(xarr.xc3_7.q)=0 v(xarr.xc3_7.qb)={vdd}
.ic v(xarr.xc3_8.q)=0 v(xarr.xc3_8.qb)={vdd} v(xarr.xc3_9.q)=0 v(xarr.xc3_9.qb)={vdd} v(xarr.xc3_10.q)=0 v(xarr.xc3_10.qb)={vdd} v(xarr.xc3_11.q)=0 v(xarr.xc3_11.qb)={vdd} v(xarr.xc3_12.q)=0 v(xarr.xc3_12.qb)={vdd} v(xarr.xc3_13.q)=0 v(xarr.xc3_13.qb)={vdd} v(xarr.xc3_14.q)=0 v(xarr.xc3_14.qb)={vdd} v(xarr.xc3_15.q)=0 v(xarr.xc3_15.qb)={vdd}
.ic v(xarr.xc4_0.q)={vdd} v(xarr.xc4_0.qb)=0 v(xarr.xc4_1.q)={vdd} v(xarr.xc4_1.qb)=0 v(xarr.xc4_2.q)={vdd} v(xarr.xc4_2.qb)=0 v(xarr.xc4_3.q)={vdd} v(xarr.xc4_3.qb)=0 v(xarr.xc4_4.q)={vdd} v(xarr.xc4_4.qb)=0 v(xarr.xc4_5.q)={vdd} v(xarr.xc4_5.qb)=0 v(xarr.xc4_6.q)={vdd} v(xarr.xc4_6.qb)=0 v(xarr.xc4_7.q)={vdd} v(xarr.xc4_7.qb)=0
.ic v(xarr.xc4_8.q)={vdd} v(xarr.xc4_8.qb)=0 v(xarr.xc4_9.q)={vdd} v(xarr.xc4_9.qb)=0 v(xarr.xc4_10.q)={vdd} v(xarr.xc4_10.qb)=0 v(xarr.xc4_11.q)={vdd} v(xarr.xc4_11.qb)=0 v(xarr.xc4_12.q)={vdd} v(xarr.xc4_12.qb)=0 v(xarr.xc4_13.q)={vdd} v(xarr.xc4_13.qb)=0 v(xarr.xc4_14.q)={vdd} v(xarr.xc4_14.qb)=0 v(xarr.xc4_15.q)={vdd} v(xarr.xc4_15.qb)=0
.ic v(xarr.xc5_0.q)=0 v(xarr.xc5_0.qb)={vdd} v(xarr.xc5_1.q)=0 v(xarr.xc5_1.qb)={vdd} v(xarr.xc5_2.q)=0 v(xarr.xc5_2.qb)={vdd} v(xarr.xc5_3.q)=0 v(xarr.xc5_3.qb)={vdd} v(xarr.xc5_4.q)=0 v(xarr.xc5_4.qb)={vdd} v(xarr.xc5_5.q)=0 v(xarr.xc5_5.qb)={vdd} v(xarr.xc5_6.q)=0 v(xarr.xc5_6.qb)={vdd} v(xarr.xc5_7.q)=0 v(xarr.xc5_7.qb)={vdd}
.ic v(xarr.xc5_8.q)=0 v(xarr.xc5_8.qb)={vdd} v(xarr.xc5_9.q)=0 v(xarr.xc5_9.qb)={vdd} v(xarr.xc5_10.q)=0 v(xarr.xc5_10.qb)={vdd} v(xarr.xc5_11.q)=0 v(xarr.xc5_11.qb)={vdd} v(xarr.xc5_12.q)=0 v(xarr.xc5_12.qb)={vdd} v(xarr.xc5_13.q)=0 v(xarr.xc5_13.qb)={vdd} v(xarr.xc5_14.q)=0 v(xarr.xc5_14.qb)={vdd} v(xarr.xc5_15.q)=0 v(xarr.xc5_15.qb)={vdd}
.ic v(xarr.xc6_0.q)={vdd} v(xarr.xc6_0.qb)=0 v(xarr.xc6_1.q)={vdd} v(xarr.xc6_1.qb)=0 v(xarr.xc6_2.q)={vdd} v(xarr.xc6_2.qb)=0 v(xarr.xc6_3.q)={vdd} v(xarr.xc6_3.qb)=0 v(xarr.xc6_4.q)={vdd} v(xarr.xc6_4.qb)=0 v(xarr.xc6_5.q)={vdd} v(xarr.xc6_5.qb)=0 v(xarr.xc6_6.q)={vdd} v(xarr.xc6_6.qb)=0 v(xarr.xc6_7.q)={vdd} v(xarr.xc6_7.qb)=0
.ic v(xarr.xc6_8.q)={vdd} v(xarr.xc6_8.qb)=0 v(xarr.xc6_9.q)={vdd} v(xarr.xc6_9.qb)=0 v(xarr.xc6_10.q)={vdd} v(xarr.xc6_10.qb)=0 v(xarr.xc6_11.q)={vdd} v(xarr.xc6_11.qb)=0 v(xarr.xc6_12.q)={vdd} v(xarr.xc6_12.qb)=0 v(xarr.xc6_13.q)={vdd} v(xarr.xc6_13.qb)=0 v(xarr.xc6_14.q)={vdd} v(xarr.xc6_14.qb)=0 v(xarr.xc6_15.q)={vdd} v(xarr.xc6_15.qb)=0
.ic v(xarr.xc7_0.q)=0 v(xarr.xc7_0.qb)={vdd} v(xarr.xc7_1.q)=0 v(xarr.xc7_1.qb)={vdd} v(xarr.xc7_2.q)=0 v(xarr.xc7_2.qb)={vdd} v(xarr.xc7_3.q)=0 v(xarr.xc7_3.qb)={vdd} v(xarr.xc7_4.q)=0 v(xarr.xc7_4.qb)={vdd} v(xarr.xc7_5.q)=0 v(xarr.xc7_5.qb)={vdd} v(xarr.xc7_6.q)=0 v(xarr.xc7_6.qb)={vdd} v(xarr.xc7_7.q)=0 v(xarr.xc7_7.qb)={vdd}
.ic v(xarr.xc7_8.q)=0 v(xarr.xc7_8.qb)={vdd} v(xarr.xc7_9.q)=0 v(xarr.xc7_9.qb)={vdd} v(xarr.xc7_10.q)=0 v(xarr.xc7_10.qb)={vdd} v(xarr.xc7_11.q)=0 v(xarr.xc7_11.qb)={vdd} v(xarr.xc7_12.q)=0 v(xarr.xc7_12.qb)={vdd} v(xarr.xc7_13.q)=0 v(xarr.xc7_13.qb)={vdd} v(xarr.xc7_14.q)=0 v(xarr.xc7_14.qb)={vdd} v(xarr.xc7_15.q)=0 v(xarr.xc7_15.qb)={vdd}
.ic v(xarr.xc8_0.q)={vdd} v(xarr.xc8_0.qb)=0 v(xarr.xc8_1.q)={vdd} v(xarr.xc8_1.qb)=0 v(xarr.xc8_2.q)={vdd} v(xarr.xc8_2.qb)=0 v(xarr.xc8_3.q)={vdd} v(xarr.xc8_3.qb)=0 v(xarr.xc8_4.q)={vdd} v(xarr.xc8_4.qb)=0 v(xarr.xc8_5.q)={vdd} v(xarr.xc8_5.qb)=0 v(xarr.xc8_6.q)={vdd} v(xarr.xc8_6.qb)=0 v(xarr.xc8_7.q)={vdd} v(xarr.xc8_7.qb)=0
.ic v(xarr.xc8_8.q)={vdd} v(xarr.xc8_8.qb)=0 v(xarr.xc8_9.q)={vdd} v(xarr.xc8_9.qb)=0 v(xarr.xc8_10.q)={vdd} v(xarr.xc8_10.qb)=0 v(xarr.xc8_11.q)={vdd} v(xarr.xc8_11.qb)=0 v(xarr.xc8_12.q)={vdd} v(xarr.xc8_12.qb)=0 v(xarr.xc8_13.q)={vdd} v(xarr.xc8_13.qb)=0 v(xarr.xc8_14.q)={vdd} v(xarr.xc8_14.qb)=0 v(xarr.xc8_15.q)={vdd} v(xarr.xc8_15.qb)=0
.ic v(xarr.xc9_0.q)=0 v(xarr.xc9_0.qb)={vdd} v(xarr.xc9_1.q)=0 v(xarr.xc9_1.qb)={vdd} v(xarr.xc9_2.q)=0 v(xarr.xc9_2.qb)={vdd} v(xarr.xc9_3.q)=0 v(xarr.xc9_3.qb)={vdd} v(xarr.xc9_4.q)=0 v(xarr.xc9_4.qb)={vdd} v(xarr.xc9_5.q)=0 v(xarr.xc9_5.qb)={vdd} v(xarr.xc9_6.q)=0 v(xarr.xc9_6.qb)={vdd} v(xarr.xc9_7.q)=0 v(xarr.xc9_7.qb)={vdd}
.ic v(xarr.xc9_8.q)=0 v(xarr.xc9_8.qb)={vdd} v(xarr.xc9_9.q)=0 v(xarr.xc9_9.qb)={vdd} v(xarr.xc9_10.q)=0 v(xarr.xc9_10.qb)={vdd} v(xarr.xc9_11.q)=0 v(xarr.xc9_11.qb)={vdd} v(xarr.xc9_12.q)=0 v(xarr.xc9_12.qb)={vdd} v(xarr.xc9_13.q)=0 v(xarr.xc9_13.qb)={vdd} v(xarr.xc9_14.q)=0 v(xarr.xc9_14.qb)={vdd} v(xarr.xc9_15.q)=0 v(xarr.xc9_15.qb)={vdd}
.ic v(xarr.xc10_0.q)={vdd} v(xarr.xc10_0.qb)=0 v(xarr.xc10_1.q)={vdd} v(xarr.xc10_1.qb)=0 v(xarr.xc10_2.q)={vdd} v(xarr.xc10_2.qb)=0 v(xarr.xc10_3.q)={vdd} v(xarr.xc10_3.qb)=0 v(xarr.xc10_4.q)={vdd} v(xarr.xc10_4.qb)=0 v(xarr.xc10_5.q)={vdd} v(xarr.xc10_5.qb)=0 v(xarr.xc10_6.q)={vdd} v(xarr.xc10_6.qb)=0 v(xarr.xc10_7.q)={vdd} v(xarr.xc10_7.qb)=0
.ic v(xarr.xc10_8.q)={vdd} v(xarr.xc10_8.qb)=0 v(xarr.xc10_9.q)={vdd} v(xarr.xc10_9.qb)=0 v(xarr.xc10_10.q)={vdd} v(xarr.xc10_10.qb)=0 v(xarr.xc10_11.q)={vdd} v(xarr.xc10_11.qb)=0 v(xarr.xc10_12.q)={vdd} v(xarr.xc10_12.qb)=0 v(xarr.xc10_13.q)={vdd} v(xarr.xc10_13.qb)=0 v(xarr.xc10_14.q)={vdd} v(xarr.xc10_14.qb)=0 v(xarr.xc10_15.q)={vdd} v(xarr.xc10_15.qb)=0
.ic v(xarr.xc11_0.q)=0 v(xarr.xc11_0.qb)={vdd} v(xarr.xc11_1.q)=0 v(xarr.xc11_1.qb)={vdd} v(xarr.xc11_2.q)=0 v(xarr.xc11_2.qb)={vdd} v(xarr.xc11_3.q)=0 v(xarr.xc11_3.qb)={vdd} v(xarr.xc11_4.q)=0 v(xarr.xc11_4.qb)={vdd} v(xarr.xc11_5.q)=0 v(xarr.xc11_5.qb)={vdd} v(xarr.xc11_6.q)=0 v(xarr.xc11_6.qb)={vdd} v(xarr.xc11_7.q)=0 v(xarr.xc11_7.qb)={vdd}
.ic v(xarr.xc11_8.q)=0 v(xarr.xc11_8.qb)={vdd} v(xarr.xc11_9.q)=0 v(xarr.xc11_9.qb)={vdd} v(xarr.xc11_10.q)=0 v(xarr.xc11_10.qb)={vdd} v(xarr.xc11_11.q)=0 v(xarr.xc11_11.qb)={vdd} v(xarr.xc11_12.q)=0 v(xarr.xc11_12.qb)={vdd} v(xarr.xc11_13.q)=0 v(xarr.xc11_13.qb)={vdd} v(xarr.xc11_14.q)=0 v(xarr.xc11_14.qb)={vdd} v(xarr.xc11_15.q)=0 v(xarr.xc11_15.qb)={vdd}
.ic v(xarr.xc12_0.q)={vdd} v(xarr.xc12_0.qb)=0 v(xarr.xc12_1.q)={vdd} v(xarr.xc12_1.qb)=0 v(xarr.xc12_2.q)={vdd} v(xarr.xc12_2.qb)=0 v(xarr.xc12_3.q)={vdd} v(xarr.xc12_3.qb)=0 v(xarr.xc12_4.q)={vdd} v(xarr.xc12_4.qb)=0 v(xarr.xc12_5.q)={vdd} v(xarr.xc12_5.qb)=0 v(xarr.xc12_6.q)={vdd} v(xarr.xc12_6.qb)=0 v(xarr.xc12_7.q)={vdd} v(xarr.xc12_7.qb)=0
.ic v(xarr.xc12_8.q)={vdd} v(xarr.xc12_8.qb)=0 v(xarr.xc12_9.q)={vdd} v(xarr.xc12_9.qb)=0 v(xarr.xc12_10.q)={vdd} v(xarr.xc12_10.qb)=0 v(xarr.xc12_11.q)={vdd} v(xarr.xc12_11.qb)=0 v(xarr.xc12_12.q)={vdd} v(xarr.xc12_12.qb)=0 v(xarr.xc12_13.q)={vdd} v(xarr.xc12_13.qb)=0 v(xarr.xc12_14.q)={vdd} v(xarr.xc12_14.qb)=0 v(xarr.xc12_15.q)={vdd} v(xarr.xc12_15.qb)=0
.ic v(xarr.xc13_0.q)=0 v(xarr.xc13_0.qb)={vdd} v(xarr.xc13_1.q)=0 v(xarr.xc13_1.qb)={vdd} v(xarr.xc13_2.q)=0 v(xarr.xc13_2.qb)={vdd} v(xarr.xc13_3.q)=0 v(xarr.xc13_3.qb)={vdd} v(xarr.xc13_4.q)=0 v(xarr.xc13_4.qb)={vdd} v(xarr.xc13_5.q)=0 v(xarr.xc13_5.qb)={vdd} v(xarr.xc13_6.q)=0 v(xarr.xc13_6.qb)={vdd} v(xarr.xc13_7.q)=0 v(xarr.xc13_7.qb)={vdd}
.ic v(xarr.xc13_8.q)=0 v(xarr.xc13_8.qb)={vdd} v(xarr.xc13_9.q)=0 v(xarr.xc13_9.qb)={vdd} v(xarr.xc13_10.q)=0 v(xarr.xc13_10.qb)={vdd} v(xarr.xc13_11.q)=0 v(xarr.xc13_11.qb)={vdd} v(xarr.xc13_12.q)=0 v(xarr.xc13_12.qb)={vdd} v(xarr.xc13_13.q)=0 v(xarr.xc13_13.qb)={vdd} v(xarr.xc13_14.q)=0 v(xarr.xc13_14.qb)={vdd} v(xarr.xc13_15.q)=0 v(xarr.xc13_15.qb)={vdd}
.ic v(xarr.xc14_0.q)={vdd} v(xarr.xc14_0.qb)=0 v(xarr.xc14_1.q)={vdd} v(xarr.xc14_1.qb)=0 v(xarr.xc14_2.q)={vdd} v(xarr.xc14_2.qb)=0 v(xarr.xc14_3.q)={vdd} v(xarr.xc14_3.qb)=0 v(xarr.xc14_4.q)={vdd} v(xarr.xc14_4.qb)=0 v(xarr.xc14_5.q)={vdd} v(xarr.xc14_5.qb)=0 v(xarr.xc14_6.q)={vdd} v(xarr.xc14_6.qb)=0 v(xarr.xc14_7.q)={vdd} v(xarr.xc14_7.qb)=0
.ic v(xarr.xc14_8.q)={vdd} v(xarr.xc14_8.qb)=0 v(xarr.xc14_9.q)={vdd} v(xarr.xc14_9.qb)=0 v(xarr.xc14_10.q)={vdd} v(xarr.xc14_10.qb)=0 v(xarr.xc14_11.q)={vdd} v(xarr.xc14_11.qb)=0 v(xarr.xc14_12.q)={vdd} v(xarr.xc14_12.qb)=0 v(xarr.xc14_13.q)={vdd} v(xarr.xc14_13.qb)=0 v(xarr.xc14_14.q)={vdd} v(xarr.xc14_14.qb)=0 v(xarr.xc14_15.q)={vdd} v(xarr.xc14_15.qb)=0
.ic v(xarr.xc15_0.q)=0 v(xarr.xc15_0.qb)={vdd} v(xarr.xc15_1.q)=0 v(xarr.xc15_1.qb)={vdd} v(xarr.xc15_2.q)=0 v(xarr.xc15_2.qb)={vdd} v(xarr.xc15_3.q)=0 v(xarr.xc15_3.qb)={vdd} v(xarr.xc15_4.q)=0 v(xarr.xc15_4.qb)={vdd} v(xarr.xc15_5.q)=0 v(xarr.xc15_5.qb)={vdd} v(xarr.xc15_6.q)=0 v(xarr.xc15_6.qb)={vdd} v(xarr.xc15_7.q)=0 v(xarr.xc15_7.qb)={vdd}
.ic v(xarr.xc15_8.q)=0 v(xarr.xc15_8.qb)={vdd} v(xarr.xc15_9.q)=0 v(xarr.xc15_9.qb)={vdd} v(xarr.xc15_10.q)=0 v(xarr.xc15_10.qb)={vdd} v(xarr.xc15_11.q)=0 v(xarr.xc15_11.qb)={vdd} v(xarr.xc15_12.q)=0 v(xarr.xc15_12.qb)={vdd} v(xarr.xc15_13.q)=0 v(xarr.xc15_13.qb)={vdd} v(xarr.xc15_14.q)=0 v(xarr.xc15_14.qb)={vdd} v(xarr.xc15_15.q)=0 v(xarr.xc15_15.qb)={vdd}
.ic v(xw0.q)={vdd} v(xw0.qb)=0 v(xw1.q)=0 v(xw1.qb)={vdd} v(xw2.q)={vdd} v(xw2.qb)=0 v(xw3.q)=0 v(xw3.qb)={vdd}
.ic v(xw4.q)={vdd} v(xw4.qb)=0 v(xw5.q)=0 v(xw5.qb)={vdd} v(xw6.q)={vdd} v(xw6.qb)=0 v(xw7.q)=0 v(xw7.qb)={vdd}
.ic v(xw8.q)={vdd} v(xw8.qb)=0 v(xw9.q)=0 v(xw9.qb)={vdd} v(xw10.q)={vdd} v(xw10.qb)=0 v(xw11.q)=0 v(xw11.qb)={vdd}
.ic v(xw12.q)={vdd} v(xw12.qb)=0 v(xw13.q)=0 v(xw13.qb)={vdd} v(xw14.q)={vdd} v(xw14.qb)=0 v(xw15.q)=0 v(xw15.qb)={vdd}
.ic v(flop_q0)=0 v(flop_q1)=0 v(flop_q2)=0 v(flop_q3)=0 v(flop_q4)=0 v(flop_q5)=0 v(flop_q6)=0 v(flop_q7)=0 v(flop_q8)=0 v(flop_q9)=0 v(flop_q10)=0
.ic v(flop_q11)=0 v(flop_q12)=0 v(flop_q13)=0 v(flop_q14)=0 v(flop_q15)=0 v(flop_q16)=0 v(flop_q17)=0 v(flop_q18)=0 v(flop_q19)=0 v(flop_q20)=0 v(flop_q21)=0

* the operating point fails at ss and -20 c when the plain newton pass runs
* first, and converges by gmin stepping alone, so that pass is skipped
* KLU and a 20 ps step limit keep the extracted array affordable: with the 5 ps
* print step as the limit a run took 17 minutes, and 20 ps moves no figure by
* more than 0.2 ps or 0.2 mV at tt, 0.95 V
.options noopiter klu

.csparam supply = {vdd}
.csparam t_edge = {t_edge}
.csparam t_stop = {t_fall + 4n}
.control
save v(wl0) v(wa) v(xarr.vddc0) v(vddcweak) v(xarr.xc0_0.q) v(xarr.xc0_0.qb) v(xw0.q) v(xw0.qb) v(spa) v(spb) v(vddcref)
tran 5p $&t_stop 0 20p
let half = supply / 2
let near = 0.95 * supply

* pulse and word line
meas tran t_wl_rise when v(wl0)=$&half rise=1 from=$&t_edge > /dev/null
meas tran t_wl_fall when v(wl0)=$&half fall=1 from=$&t_edge > /dev/null
meas tran t_pulse_start when v(wa)=$&half rise=1 from=$&t_edge > /dev/null
meas tran t_pulse_end when v(wa)=$&half fall=1 from=$&t_edge > /dev/null
let t_pulse_ns = (t_pulse_end - t_pulse_start) * 1e9
echo "t_pulse_ns = $&t_pulse_ns"

* collapse level and restore of column 0
meas tran v_col_v min v(xarr.vddc0) from=$&t_pulse_start to=$&t_stop > /dev/null
let last = length(time) - 1
let v_end = v(xarr.vddc0)[last]
if v_col_v ge near
  echo "VDDC stays within 5% of VDD, no collapse"
else
  if v_end lt near
    echo "VDDC is not restored by the end of the run"
  else
    meas tran t_back when v(xarr.vddc0)=$&near rise=1 from=$&t_pulse_start > /dev/null
    let t_restore_ns = (t_back - t_pulse_end) * 1e9
    let restore_slack_ns = (t_wl_fall - t_back) * 1e9
    echo "t_restore_ns = $&t_restore_ns"
    echo "restore_slack_ns = $&restore_slack_ns"
  end
end

* written cells, flip time from the word-line edge and state after it falls
let flip_a = v(xarr.xc0_0.q) - v(xarr.xc0_0.qb)
let flip_b = v(xw0.q) - v(xw0.qb)
if vecmin(flip_a) lt 0
  meas tran t_cross_a when v(xarr.xc0_0.q)=v(xarr.xc0_0.qb) cross=1 > /dev/null
  let t_flip_ns = (t_cross_a - t_wl_rise) * 1e9
  echo "t_flip_ns = $&t_flip_ns"
else
  echo "nominal cell never flips"
end
if vecmin(flip_b) lt 0
  meas tran t_cross_b when v(xw0.q)=v(xw0.qb) cross=1 > /dev/null
  let weak_t_flip_ns = (t_cross_b - t_wl_rise) * 1e9
  echo "weak_t_flip_ns = $&weak_t_flip_ns"
  meas tran v_col_flip_v find v(vddcweak) at=$&t_cross_b > /dev/null
  meas tran iw_level_v find v(vddcref) at=$&t_cross_b > /dev/null
  let flip_gap_mv = (v_col_flip_v - iw_level_v) * 1000
  echo "v_col_flip_v = $&v_col_flip_v"
  echo "iw_level_v = $&iw_level_v"
  echo "flip_gap_mv = $&flip_gap_mv"
else
  echo "weak cell never flips"
end

* written 1 against the switching point of its partner as WL falls. The
* driver leaves that bit line floating, and the old 0 has pulled it down.
meas tran written_v find v(xarr.xc0_0.qb) at=$&t_wl_fall > /dev/null
meas tran switch_v find v(spa) at=$&t_wl_fall > /dev/null
meas tran weak_written_v find v(xw0.qb) at=$&t_wl_fall > /dev/null
meas tran weak_switch_v find v(spb) at=$&t_wl_fall > /dev/null
meas tran weak_vddc_v find v(vddcweak) at=$&t_wl_fall > /dev/null
let written_margin_mv = (written_v - switch_v) * 1000
let weak_written_margin_mv = (weak_written_v - weak_switch_v) * 1000
echo "written_margin_mv = $&written_margin_mv"
echo "weak_written_v = $&weak_written_v"
echo "weak_switch_v = $&weak_switch_v"
echo "weak_vddc_v = $&weak_vddc_v"
echo "weak_written_margin_mv = $&weak_written_margin_mv"

let write_ok = (v(xarr.xc0_0.q)[last] lt 0.1 * supply) * (v(xarr.xc0_0.qb)[last] gt 0.9 * supply)
let weak_write_ok = (v(xw0.q)[last] lt 0.1 * supply) * (v(xw0.qb)[last] gt 0.9 * supply)
echo "v_col_v = $&v_col_v"
echo "write_ok = $&write_ok"
echo "weak_write_ok = $&weak_write_ok"
.endc
.end
