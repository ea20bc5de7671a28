array_restore: VDDC of every column back within 5% of VDD after the assist pulse, array extracted
.param t_start = 1n
* long enough for VDDC to come within about 10 mV of its collapse level at tt
.param t_pulse = 5n
.param edge_ns = 0.1

* arbos_iso is no cell of this configuration, so its schematic comes in here
.include netlist/arbos_iso.sp

vsup vdd 0 {vdd}

* assist pulse and ISO through kit buffers into arbos_iso, which drives WA and WA_N as in the macro
vwapin wap_in 0 pwl(0 0 {t_start} 0 {t_start + edge_ns * 1n} {vdd} {t_start + t_pulse} {vdd} {t_start + t_pulse + edge_ns * 1n} 0)
xbwap wap wap_in vdd 0 sg13g2_buf_1
visoin iso_in 0 pwl(0 {vdd} 0.3n {vdd} {0.3n + edge_ns * 1n} 0)
xbiso iso iso_in vdd 0 sg13g2_buf_1
xiso wap iso 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wa wa_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 arbos_iso

* every word line low
xwl wl_off vdd vdd 0 sg13g2_inv_1

* bit lines held at VDD by one precharge pull-up each, as in arbos_precharge
xpbl0 bl0 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb0 blb0 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpbl1 bl1 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb1 blb1 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpbl2 bl2 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb2 blb2 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpbl3 bl3 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb3 blb3 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpbl4 bl4 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb4 blb4 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpbl5 bl5 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb5 blb5 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpbl6 bl6 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb6 blb6 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpbl7 bl7 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb7 blb7 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpbl8 bl8 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb8 blb8 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpbl9 bl9 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb9 blb9 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpbl10 bl10 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb10 blb10 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpbl11 bl11 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb11 blb11 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpbl12 bl12 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb12 blb12 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpbl13 bl13 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb13 blb13 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpbl14 bl14 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb14 blb14 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpbl15 bl15 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpblb15 blb15 0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u

xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wa wa_n vdd 0 arbos_array

* checkerboard in the cells; a symmetric cell left to the operating point can settle at its metastable point
.ic v(xarr.xc0_0.q)={vdd} v(xarr.xc0_0.qb)=0 v(xarr.xc0_1.q)=0 v(xarr.xc0_1.qb)={vdd} v(xarr.xc0_2.q)={vdd} v(xarr.xc0_2.qb)=0 v(xarr.xc0_3.q)=0 v(xarr.xc0_3.qb)={vdd} v(xarr.xc0_4.q)={vdd} v(xarr.xc0_4.qb)=0 v(xarr.xc0_5.q)=0 v(xarr.xc0_5.qb)={vdd} v(xarr.xc0_6.q)={vdd} v(xarr.xc0_6.qb)=0 v(xarr.xc0_7.q)=0 v(xarr.xc0_7.qb)={vdd}
.ic v(xarr.xc0_8.q)={vdd} v(xarr.xc0_8.qb)=0 v(xarr.xc0_9.q)=0 v(xarr.xc0_9.qb)={vdd} v(xarr.xc0_10.q)={vdd} v(xarr.xc0_10.qb)=0 v(xarr.xc0_11.q)=0 v(xarr.xc0_11.qb)={vdd} v(xarr.xc0_12.q)={vdd} v(xarr.xc0_12.qb)=0 v(xarr.xc0_13.q)=0 v(xarr.xc0_13.qb)={vdd} v(xarr.xc0_14.q)={vdd} v(xarr.xc0_14.qb)=0 v(xarr.xc0_15.q)=0 v(xarr.xc0_15.qb)={vdd}
.ic v(xarr.xc1_0.q)=0 v(xarr.xc1_0.qb)={vdd} v(xarr.xc1_1.q)={vdd} v(xarr.xc1_1.qb)=0 v(xarr.xc1_2.q)=0 v(xarr.xc1_2.qb)={vdd} v(xarr.xc1_3.q)={vdd} v(xarr.xc1_3.qb)=0 v(xarr.xc1_4.q)=0 v(xarr.xc1_4.qb)={vdd} v(xarr.xc1_5.q)={vdd} v(xarr.xc1_5.qb)=0 v(xarr.xc1_6.q)=0 v(xarr.xc1_6.qb)={vdd} v(xarr.xc1_7.q)={vdd} v(xarr.xc1_7.qb)=0
.ic v(xarr.xc1_8.q)=0 v(xarr.xc1_8.qb)={vdd} v(xarr.xc1_9.q)={vdd} v(xarr.xc1_9.qb)=0 v(xarr.xc1_10.q)=0 v(xarr.xc1_10.qb)={vdd} v(xarr.xc1_11.q)={vdd} v(xarr.xc1_11.qb)=0 v(xarr.xc1_12.q)=0 v(xarr.xc1_12.qb)={vdd} v(xarr.xc1_13.q)={vdd} v(xarr.xc1_13.qb)=0 v(xarr.xc1_14.q)=0 v(xarr.xc1_14.qb)={vdd} v(xarr.xc1_15.q)={vdd} v(xarr.xc1_15.qb)=0
.ic v(xarr.xc2_0.q)={vdd} v(xarr.xc2_0.qb)=0 v(xarr.xc2_1.q)=0 v(xarr.xc2_1.qb)={vdd} v(xarr.xc2_2.q)={vdd} v(xarr.xc2_2.qb)=0 v(xarr.xc2_3.q)=0 v(xarr.xc2_3.qb)={vdd} v(xarr.xc2_4.q)={vdd} v(xarr.xc2_4.qb)=0 v(xarr.xc2_5.q)=0 v(xarr.xc2_5.qb)={vdd} v(xarr.xc2_6.q)={vdd} v(xarr.xc2_6.qb)=0 v(xarr.xc2_7.q)=0 v(xarr.xc2_7.qb)={vdd}
.ic v(xarr.xc2_8.q)={vdd} v(xarr.xc2_8.qb)=0 v(xarr.xc2_9.q)=0 v(xarr.xc2_9.qb)={vdd} v(xarr.xc2_10.q)={vdd} v(xarr.xc2_10.qb)=0 v(xarr.xc2_11.q)=0 v(xarr.xc2_11.qb)={vdd} v(xarr.xc2_12.q)={vdd} v(xarr.xc2_12.qb)=0 v(xarr.xc2_13.q)=0 v(xarr.xc2_13.qb)={vdd} v(xarr.xc2_14.q)={vdd} v(xarr.xc2_14.qb)=0 v(xarr.xc2_15.q)=0 v(xarr.xc2_15.qb)={vdd}
.ic v(xarr.xc3_0.q)=0 v(xarr.xc3_0.qb)={vdd} v(xarr.xc3_1.q)={vdd} v(xarr.xc3_1.qb)=0 v(xarr.xc3_2.q)=0 v(xarr.xc3_2.qb)={vdd} v(xarr.xc3_3.q)={vdd} v(xarr.xc3_3.qb)=0 v(xarr.xc3_4.q)=0 v(xarr.xc3_4.qb)={vdd} v(xarr.xc3_5.q)={vdd} v(xarr.xc3_5.qb)=0 v(xarr.xc3_6.q)=0 v(xarr.xc3_6.qb)={vdd} v(xarr.xc3_7.q)={vdd} v(xarr.xc3_7.qb)=0
.ic v(xarr.xc3_8.q)=0 v(xarr.xc3_8.qb)={vdd} v(xarr.xc3_9.q)={vdd} v(xarr.xc3_9.qb)=0 v(xarr.xc3_10.q)=0 v(xarr.xc3_10.qb)={vdd} v(xarr.xc3_11.q)={vdd} v(xarr.xc3_11.qb)=0 v(xarr.xc3_12.q)=0 v(xarr.xc3_12.qb)={vdd} v(xarr.xc3_13.q)={vdd} v(xarr.xc3_13.qb)=0 v(xarr.xc3_14.q)=0 v(xarr.xc3_14.qb)={vdd} v(xarr.xc3_15.q)={vdd} v(xarr.xc3_15.qb)=0
.ic v(xarr.xc4_0.q)={vdd} v(xarr.xc4_0.qb)=0 v(xarr.xc4_1.q)=0 v(xarr.xc4_1.qb)={vdd} v(xarr.xc4_2.q)={vdd} v(xarr.xc4_2.qb)=0 v(xarr.xc4_3.q)=0 v(xarr.xc4_3.qb)={vdd} v(xarr.xc4_4.q)={vdd} v(xarr.xc4_4.qb)=0 v(xarr.xc4_5.q)=0 v(xarr.xc4_5.qb)={vdd} v(xarr.xc4_6.q)={vdd} v(xarr.xc4_6.qb)=0 v(xarr.xc4_7.q)=0 v(xarr.xc4_7.qb)={vdd}
.ic v(xarr.xc4_8.q)={vdd} v(xarr.xc4_8.qb)=0 v(xarr.xc4_9.q)=0 v(xarr.xc4_9.qb)={vdd} v(xarr.xc4_10.q)={vdd} v(xarr.xc4_10.qb)=0 v(xarr.xc4_11.q)=0 v(xarr.xc4_11.qb)={vdd} v(xarr.xc4_12.q)={vdd} v(xarr.xc4_12.qb)=0 v(xarr.xc4_13.q)=0 v(xarr.xc4_13.qb)={vdd} v(xarr.xc4_14.q)={vdd} v(xarr.xc4_14.qb)=0 v(xarr.xc4_15.q)=0 v(xarr.xc4_15.qb)={vdd}
.ic v(xarr.xc5_0.q)=0 v(xarr.xc5_0.qb)={vdd} v(xarr.xc5_1.q)={vdd} v(xarr.xc5_1.qb)=0 v(xarr.xc5_2.q)=0 v(xarr.xc5_2.qb)={vdd} v(xarr.xc5_3.q)={vdd} v(xarr.xc5_3.qb)=0 v(xarr.xc5_4.q)=0 v(xarr.xc5_4.qb)={vdd} v(xarr.xc5_5.q)={vdd} v(xarr.xc5_5.qb)=0 v(xarr.xc5_6.q)=0 v(xarr.xc5_6.qb)={vdd} v(xarr.xc5_7.q)={vdd} v(xarr.xc5_7.qb)=0
.ic v(xarr.xc5_8.q)=0 v(xarr.xc5_8.qb)={vdd} v(xarr.xc5_9.q)={vdd} v(xarr.xc5_9.qb)=0 v(xarr.xc5_10.q)=0 v(xarr.xc5_10.qb)={vdd} v(xarr.xc5_11.q)={vdd} v(xarr.xc5_11.qb)=0 v(xarr.xc5_12.q)=0 v(xarr.xc5_12.qb)={vdd} v(xarr.xc5_13.q)={vdd} v(xarr.xc5_13.qb)=0 v(xarr.xc5_14.q)=0 v(xarr.xc5_14.qb)={vdd} v(xarr.xc5_15.q)={vdd} v(xarr.xc5_15.qb)=0
.ic v(xarr.xc6_0.q)={vdd} v(xarr.xc6_0.qb)=0 v(xarr.xc6_1.q)=0 v(xarr.xc6_1.qb)={vdd} v(xarr.xc6_2.q)={vdd} v(xarr.xc6_2.qb)=0 v(xarr.xc6_3.q)=0 v(xarr.xc6_3.qb)={vdd} v(xarr.xc6_4.q)={vdd} v(xarr.xc6_4.qb)=0 v(xarr.xc6_5.q)=0 v(xarr.xc6_5.qb)={vdd} v(xarr.xc6_6.q)={vdd} v(xarr.xc6_6.qb)=0 v(xarr.xc6_7.q)=0 v(xarr.xc6_7.qb)={vdd}
.ic v(xarr.xc6_8.q)={vdd} v(xarr.xc6_8.qb)=0 v(xarr.xc6_9.q)=0 v(xarr.xc6_9.qb)={vdd} v(xarr.xc6_10.q)={vdd} v(xarr.xc6_10.qb)=0 v(xarr.xc6_11.q)=0 v(xarr.xc6_11.qb)={vdd} v(xarr.xc6_12.q)={vdd} v(xarr.xc6_12.qb)=0 v(xarr.xc6_13.q)=0 v(xarr.xc6_13.qb)={vdd} v(xarr.xc6_14.q)={vdd} v(xarr.xc6_14.qb)=0 v(xarr.xc6_15.q)=0 v(xarr.xc6_15.qb)={vdd}
.ic v(xarr.xc7_0.q)=0 v(xarr.xc7_0.qb)={vdd} v(xarr.xc7_1.q)={vdd} v(xarr.xc7_1.qb)=0 v(xarr.xc7_2.q)=0 v(xarr.xc7_2.qb)={vdd} v(xarr.xc7_3.q)={vdd} v(xarr.xc7_3.qb)=0 v(xarr.xc7_4.q)=0 v(xarr.xc7_4.qb)={vdd} v(xarr.xc7_5.q)={vdd} v(xarr.xc7_5.qb)=0 v(xarr.xc7_6.q)=0 v(xarr.xc7_6.qb)={vdd} v(xarr.xc7_7.q)={vdd} v(xarr.xc7_7.qb)=0
.ic v(xarr.xc7_8.q)=0 v(xarr.xc7_8.qb)={vdd} v(xarr.xc7_9.q)={vdd} v(xarr.xc7_9.qb)=0 v(xarr.xc7_10.q)=0 v(xarr.xc7_10.qb)={vdd} v(xarr.xc7_11.q)={vdd} v(xarr.xc7_11.qb)=0 v(xarr.xc7_12.q)=0 v(xarr.xc7_12.qb)={vdd} v(xarr.xc7_13.q)={vdd} v(xarr.xc7_13.qb)=0 v(xarr.xc7_14.q)=0 v(xarr.xc7_14.qb)={vdd} v(xarr.xc7_15.q)={vdd} v(xarr.xc7_15.qb)=0
.ic v(xarr.xc8_0.q)={vdd} v(xarr.xc8_0.qb)=0 v(xarr.xc8_1.q)=0 v(xarr.xc8_1.qb)={vdd} v(xarr.xc8_2.q)={vdd} v(xarr.xc8_2.qb)=0 v(xarr.xc8_3.q)=0 v(xarr.xc8_3.qb)={vdd} v(xarr.xc8_4.q)={vdd} v(xarr.xc8_4.qb)=0 v(xarr.xc8_5.q)=0 v(xarr.xc8_5.qb)={vdd} v(xarr.xc8_6.q)={vdd} v(xarr.xc8_6.qb)=0 v(xarr.xc8_7.q)=0 v(xarr.xc8_7.qb)={vdd}
.ic v(xarr.xc8_8.q)={vdd} v(xarr.xc8_8.qb)=0 v(xarr.xc8_9.q)=0 v(xarr.xc8_9.qb)={vdd} v(xarr.xc8_10.q)={vdd} v(xarr.xc8_10.qb)=0 v(xarr.xc8_11.q)=0 v(xarr.xc8_11.qb)={vdd} v(xarr.xc8_12.q)={vdd} v(xarr.xc8_12.qb)=0 v(xarr.xc8_13.q)=0 v(xarr.xc8_13.qb)={vdd} v(xarr.xc8_14.q)={vdd} v(xarr.xc8_14.qb)=0 v(xarr.xc8_15.q)=0 v(xarr.xc8_15.qb)={vdd}
.ic v(xarr.xc9_0.q)=0 v(xarr.xc9_0.qb)={vdd} v(xarr.xc9_1.q)={vdd} v(xarr.xc9_1.qb)=0 v(xarr.xc9_2.q)=0 v(xarr.xc9_2.qb)={vdd} v(xarr.xc9_3.q)={vdd} v(xarr.xc9_3.qb)=0 v(xarr.xc9_4.q)=0 v(xarr.xc9_4.qb)={vdd} v(xarr.xc9_5.q)={vdd} v(xarr.xc9_5.qb)=0 v(xarr.xc9_6.q)=0 v(xarr.xc9_6.qb)={vdd} v(xarr.xc9_7.q)={vdd} v(xarr.xc9_7.qb)=0
.ic v(xarr.xc9_8.q)=0 v(xarr.xc9_8.qb)={vdd} v(xarr.xc9_9.q)={vdd} v(xarr.xc9_9.qb)=0 v(xarr.xc9_10.q)=0 v(xarr.xc9_10.qb)={vdd} v(xarr.xc9_11.q)={vdd} v(xarr.xc9_11.qb)=0 v(xarr.xc9_12.q)=0 v(xarr.xc9_12.qb)={vdd} v(xarr.xc9_13.q)={vdd} v(xarr.xc9_13.qb)=0 v(xarr.xc9_14.q)=0 v(xarr.xc9_14.qb)={vdd} v(xarr.xc9_15.q)={vdd} v(xarr.xc9_15.qb)=0
.ic v(xarr.xc10_0.q)={vdd} v(xarr.xc10_0.qb)=0 v(xarr.xc10_1.q)=0 v(xarr.xc10_1.qb)={vdd} v(xarr.xc10_2.q)={vdd} v(xarr.xc10_2.qb)=0 v(xarr.xc10_3.q)=0 v(xarr.xc10_3.qb)={vdd} v(xarr.xc10_4.q)={vdd} v(xarr.xc10_4.qb)=0 v(xarr.xc10_5.q)=0 v(xarr.xc10_5.qb)={vdd} v(xarr.xc10_6.q)={vdd} v(xarr.xc10_6.qb)=0 v(xarr.xc10_7.q)=0 v(xarr.xc10_7.qb)={vdd}
.ic v(xarr.xc10_8.q)={vdd} v(xarr.xc10_8.qb)=0 v(xarr.xc10_9.q)=0 v(xarr.xc10_9.qb)={vdd} v(xarr.xc10_10.q)={vdd} v(xarr.xc10_10.qb)=0 v(xarr.xc10_11.q)=0 v(xarr.xc10_11.qb)={vdd} v(xarr.xc10_12.q)={vdd} v(xarr.xc10_12.qb)=0 v(xarr.xc10_13.q)=0 v(xarr.xc10_13.qb)={vdd} v(xarr.xc10_14.q)={vdd} v(xarr.xc10_14.qb)=0 v(xarr.xc10_15.q)=0 v(xarr.xc10_15.qb)={vdd}
.ic v(xarr.xc11_0.q)=0 v(xarr.xc11_0.qb)={vdd} v(xarr.xc11_1.q)={vdd} v(xarr.xc11_1.qb)=0 v(xarr.xc11_2.q)=0 v(xarr.xc11_2.qb)={vdd} v(xarr.xc11_3.q)={vdd} v(xarr.xc11_3.qb)=0 v(xarr.xc11_4.q)=0 v(xarr.xc11_4.qb)={vdd} v(xarr.xc11_5.q)={vdd} v(xarr.xc11_5.qb)=0 v(xarr.xc11_6.q)=0 v(xarr.xc11_6.qb)={vdd} v(xarr.xc11_7.q)={vdd} v(xarr.xc11_7.qb)=0
.ic v(xarr.xc11_8.q)=0 v(xarr.xc11_8.qb)={vdd} v(xarr.xc11_9.q)={vdd} v(xarr.xc11_9.qb)=0 v(xarr.xc11_10.q)=0 v(xarr.xc11_10.qb)={vdd} v(xarr.xc11_11.q)={vdd} v(xarr.xc11_11.qb)=0 v(xarr.xc11_12.q)=0 v(xarr.xc11_12.qb)={vdd} v(xarr.xc11_13.q)={vdd} v(xarr.xc11_13.qb)=0 v(xarr.xc11_14.q)=0 v(xarr.xc11_14.qb)={vdd} v(xarr.xc11_15.q)={vdd} v(xarr.xc11_15.qb)=0
.ic v(xarr.xc12_0.q)={vdd} v(xarr.xc12_0.qb)=0 v(xarr.xc12_1.q)=0 v(xarr.xc12_1.qb)={vdd} v(xarr.xc12_2.q)={vdd} v(xarr.xc12_2.qb)=0 v(xarr.xc12_3.q)=0 v(xarr.xc12_3.qb)={vdd} v(xarr.xc12_4.q)={vdd} v(xarr.xc12_4.qb)=0 v(xarr.xc12_5.q)=0 v(xarr.xc12_5.qb)={vdd} v(xarr.xc12_6.q)={vdd} v(xarr.xc12_6.qb)=0 v(xarr.xc12_7.q)=0 v(xarr.xc12_7.qb)={vdd}
.ic v(xarr.xc12_8.q)={vdd} v(xarr.xc12_8.qb)=0 v(xarr.xc12_9.q)=0 v(xarr.xc12_9.qb)={vdd} v(xarr.xc12_10.q)={vdd} v(xarr.xc12_10.qb)=0 v(xarr.xc12_11.q)=0 v(xarr.xc12_11.qb)={vdd} v(xarr.xc12_12.q)={vdd} v(xarr.xc12_12.qb)=0 v(xarr.xc12_13.q)=0 v(xarr.xc12_13.qb)={vdd} v(xarr.xc12_14.q)={vdd} v(xarr.xc12_14.qb)=0 v(xarr.xc12_15.q)=0 v(xarr.xc12_15.qb)={vdd}
.ic v(xarr.xc13_0.q)=0 v(xarr.xc13_0.qb)={vdd} v(xarr.xc13_1.q)={vdd} v(xarr.xc13_1.qb)=0 v(xarr.xc13_2.q)=0 v(xarr.xc13_2.qb)={vdd} v(xarr.xc13_3.q)={vdd} v(xarr.xc13_3.qb)=0 v(xarr.xc13_4.q)=0 v(xarr.xc13_4.qb)={vdd} v(xarr.xc13_5.q)={vdd} v(xarr.xc13_5.qb)=0 v(xarr.xc13_6.q)=0 v(xarr.xc13_6.qb)={vdd} v(xarr.xc13_7.q)={vdd} v(xarr.xc13_7.qb)=0
.ic v(xarr.xc13_8.q)=0 v(xarr.xc13_8.qb)={vdd} v(xarr.xc13_9.q)={vdd} v(xarr.xc13_9.qb)=0 v(xarr.xc13_10.q)=0 v(xarr.xc13_10.qb)={vdd} v(xarr.xc13_11.q)={vdd} v(xarr.xc13_11.qb)=0 v(xarr.xc13_12.q)=0 v(xarr.xc13_12.qb)={vdd} v(xarr.xc13_13.q)={vdd} v(xarr.xc13_13.qb)=0 v(xarr.xc13_14.q)=0 v(xarr.xc13_14.qb)={vdd} v(xarr.xc13_15.q)={vdd} v(xarr.xc13_15.qb)=0
.ic v(xarr.xc14_0.q)={vdd} v(xarr.xc14_0.qb)=0 v(xarr.xc14_1.q)=0 v(xarr.xc14_1.qb)={vdd} v(xarr.xc14_2.q)={vdd} v(xarr.xc14_2.qb)=0 v(xarr.xc14_3.q)=0 v(xarr.xc14_3.qb)={vdd} v(xarr.xc14_4.q)={vdd} v(xarr.xc14_4.qb)=0 v(xarr.xc14_5.q)=0 v(xarr.xc14_5.qb)={vdd} v(xarr.xc14_6.q)={vdd} v(xarr.xc14_6.qb)=0 v(xarr.xc14_7.q)=0 v(xarr.xc14_7.qb)={vdd}
.ic v(xarr.xc14_8.q)={vdd} v(xarr.xc14_8.qb)=0 v(xarr.xc14_9.q)=0 v(xarr.xc14_9.qb)={vdd} v(xarr.xc14_10.q)={vdd} v(xarr.xc14_10.qb)=0 v(xarr.xc14_11.q)=0 v(xarr.xc14_11.qb)={vdd} v(xarr.xc14_12.q)={vdd} v(xarr.xc14_12.qb)=0 v(xarr.xc14_13.q)=0 v(xarr.xc14_13.qb)={vdd} v(xarr.xc14_14.q)={vdd} v(xarr.xc14_14.qb)=0 v(xarr.xc14_15.q)=0 v(xarr.xc14_15.qb)={vdd}
.ic v(xarr.xc15_0.q)=0 v(xarr.xc15_0.qb)={vdd} v(xarr.xc15_1.q)={vdd} v(xarr.xc15_1.qb)=0 v(xarr.xc15_2.q)=0 v(xarr.xc15_2.qb)={vdd} v(xarr.xc15_3.q)={vdd} v(xarr.xc15_3.qb)=0 v(xarr.xc15_4.q)=0 v(xarr.xc15_4.qb)={vdd} v(xarr.xc15_5.q)={vdd} v(xarr.xc15_5.qb)=0 v(xarr.xc15_6.q)=0 v(xarr.xc15_6.qb)={vdd} v(xarr.xc15_7.q)={vdd} v(xarr.xc15_7.qb)=0
.ic v(xarr.xc15_8.q)=0 v(xarr.xc15_8.qb)={vdd} v(xarr.xc15_9.q)={vdd} v(xarr.xc15_9.qb)=0 v(xarr.xc15_10.q)=0 v(xarr.xc15_10.qb)={vdd} v(xarr.xc15_11.q)={vdd} v(xarr.xc15_11.qb)=0 v(xarr.xc15_12.q)=0 v(xarr.xc15_12.qb)={vdd} v(xarr.xc15_13.q)={vdd} v(xarr.xc15_13.qb)=0 v(xarr.xc15_14.q)=0 v(xarr.xc15_14.qb)={vdd} v(xarr.xc15_15.q)={vdd} v(xarr.xc15_15.qb)=0

.csparam supply = {vdd}
.csparam t_start = {t_start}
.csparam t_stop = {t_start + t_pulse + 2n}
.control
save v(wa) v(wa_n) v(xarr.vddc0) v(xarr.vddc1) v(xarr.vddc2) v(xarr.vddc3) v(xarr.vddc4) v(xarr.vddc5) v(xarr.vddc6) v(xarr.vddc7) v(xarr.vddc8) v(xarr.vddc9) v(xarr.vddc10) v(xarr.vddc11) v(xarr.vddc12) v(xarr.vddc13) v(xarr.vddc14) v(xarr.vddc15)
* a 20 ps step limit: with the 2 ps print step as the limit each run took 3.4 minutes,
* and 20 ps moves t_restore_ns by under 0.4 ps at all five corners
tran 2p $&t_stop 0 20p
let half = supply / 2
let near = 0.95 * supply
meas tran t_wa_fall when v(wa)=$&half fall=1 from=$&t_start > /dev/null

* every column must collapse in the pulse and come back; a failed measure keeps its old value, so each starts from 0
let v_col_max = 0
let t_back_max = 0
let lost = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let v_col = 0
  let t_back = 0
  meas tran v_col min v(xarr.vddc$column) from=$&t_start to=$&t_wa_fall > /dev/null
  meas tran t_back when v(xarr.vddc$column)=$&near rise=1 from=$&t_wa_fall > /dev/null
  if v_col le 0 or v_col ge near or t_back le t_wa_fall
    echo "column $column: no collapse or no restore"
    let lost = lost + 1
  end
  if v_col gt v_col_max
    let v_col_max = v_col
  end
  if t_back gt t_back_max
    let t_back_max = t_back
  end
end
if lost eq 0
  let t_restore_ns = (t_back_max - t_wa_fall) * 1e9
  echo "t_restore_ns = $&t_restore_ns"
  echo "v_col_max_v = $&v_col_max"
end
.endc
.end
