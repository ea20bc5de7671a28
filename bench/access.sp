access: reads of the nearest and farthest words with Q toggling on every read
* typed out by bench/gen_macro.py from bench/sequences.py; edit those, not this deck
.include netlist/arbos_periph.sp
.param tp = {period_ns*1n}

* supplies, the bench drivers have their own
vdd vdd 0 {vdd}
vseq vddseq 0 {vdd}
vbench vbench 0 {vdd}

* reset released a quarter period before edge 0
vrst reset_src 0 pwl(0 0 {0.25*tp} 0 {0.25*tp+100p} {vdd})
xbrst reset_n reset_src vbench 0 sg13g2_buf_4

* clock
vclk clk_src 0 pwl(0 0 {0.5*tp-100p/2} 0 {0.5*tp+100p/2} {vdd} {1*tp-100p/2} {vdd} {1*tp+100p/2} 0
+ {1.5*tp-100p/2} 0 {1.5*tp+100p/2} {vdd} {2*tp-100p/2} {vdd} {2*tp+100p/2} 0 {2.5*tp-100p/2} 0
+ {2.5*tp+100p/2} {vdd} {3*tp-100p/2} {vdd} {3*tp+100p/2} 0 {3.5*tp-100p/2} 0 {3.5*tp+100p/2} {vdd}
+ {4*tp-100p/2} {vdd} {4*tp+100p/2} 0 {4.5*tp-100p/2} 0 {4.5*tp+100p/2} {vdd} {5*tp-100p/2} {vdd}
+ {5*tp+100p/2} 0 {5.5*tp-100p/2} 0 {5.5*tp+100p/2} {vdd} {6*tp-100p/2} {vdd} {6*tp+100p/2} 0
+ {6.5*tp-100p/2} 0 {6.5*tp+100p/2} {vdd} {7*tp-100p/2} {vdd} {7*tp+100p/2} 0 {7.5*tp-100p/2} 0
+ {7.5*tp+100p/2} {vdd} {8*tp-100p/2} {vdd} {8*tp+100p/2} 0 {8.5*tp-100p/2} 0 {8.5*tp+100p/2} {vdd}
+ {9*tp-100p/2} {vdd} {9*tp+100p/2} 0 {9.5*tp-100p/2} 0 {9.5*tp+100p/2} {vdd} {10*tp-100p/2} {vdd}
+ {10*tp+100p/2} 0 {10.5*tp-100p/2} 0 {10.5*tp+100p/2} {vdd} {11*tp-100p/2} {vdd} {11*tp+100p/2} 0
+ {11.5*tp-100p/2} 0 {11.5*tp+100p/2} {vdd} {12*tp-100p/2} {vdd} {12*tp+100p/2} 0 {12.5*tp-100p/2} 0
+ {12.5*tp+100p/2} {vdd} {13*tp-100p/2} {vdd} {13*tp+100p/2} 0 {13.5*tp-100p/2} 0 {13.5*tp+100p/2}
+ {vdd} {14*tp-100p/2} {vdd} {14*tp+100p/2} 0 {14.5*tp-100p/2} 0 {14.5*tp+100p/2} {vdd}
+ {15*tp-100p/2} {vdd} {15*tp+100p/2} 0 {15.5*tp-100p/2} 0 {15.5*tp+100p/2} {vdd} {16*tp-100p/2}
+ {vdd} {16*tp+100p/2} 0 {16.5*tp-100p/2} 0 {16.5*tp+100p/2} {vdd} {17*tp-100p/2} {vdd}
+ {17*tp+100p/2} 0)
xbclk clk clk_src vbench 0 sg13g2_buf_8

* inputs, changed exactly one hold time after the edge
vsleep sleep_src 0 pwl(0 {vdd} {0.5*tp+0.3n-100p/2} {vdd} {0.5*tp+0.3n+100p/2} 0)
xbsleep sleep sleep_src vbench 0 sg13g2_buf_4
ven en_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {15.5*tp+0.3n-100p/2} {vdd}
+ {15.5*tp+0.3n+100p/2} 0)
xben en en_src vbench 0 sg13g2_buf_4
vwe we_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {7.5*tp+0.3n-100p/2} {vdd}
+ {7.5*tp+0.3n+100p/2} 0 {10.5*tp+0.3n-100p/2} 0 {10.5*tp+0.3n+100p/2} {vdd} {12.5*tp+0.3n-100p/2}
+ {vdd} {12.5*tp+0.3n+100p/2} 0)
xbwe we we_src vbench 0 sg13g2_buf_4
va0 a0_src 0 pwl(0 0 {6.5*tp+0.3n-100p/2} 0 {6.5*tp+0.3n+100p/2} {vdd} {7.5*tp+0.3n-100p/2} {vdd}
+ {7.5*tp+0.3n+100p/2} 0 {8.5*tp+0.3n-100p/2} 0 {8.5*tp+0.3n+100p/2} {vdd} {9.5*tp+0.3n-100p/2}
+ {vdd} {9.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd}
+ {12.5*tp+0.3n-100p/2} {vdd} {12.5*tp+0.3n+100p/2} 0 {13.5*tp+0.3n-100p/2} 0 {13.5*tp+0.3n+100p/2}
+ {vdd} {14.5*tp+0.3n-100p/2} {vdd} {14.5*tp+0.3n+100p/2} 0)
xba0 a0 a0_src vbench 0 sg13g2_buf_4
va1 a1_src 0 pwl(0 0 {6.5*tp+0.3n-100p/2} 0 {6.5*tp+0.3n+100p/2} {vdd} {7.5*tp+0.3n-100p/2} {vdd}
+ {7.5*tp+0.3n+100p/2} 0 {8.5*tp+0.3n-100p/2} 0 {8.5*tp+0.3n+100p/2} {vdd} {9.5*tp+0.3n-100p/2}
+ {vdd} {9.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd}
+ {12.5*tp+0.3n-100p/2} {vdd} {12.5*tp+0.3n+100p/2} 0 {13.5*tp+0.3n-100p/2} 0 {13.5*tp+0.3n+100p/2}
+ {vdd} {14.5*tp+0.3n-100p/2} {vdd} {14.5*tp+0.3n+100p/2} 0)
xba1 a1 a1_src vbench 0 sg13g2_buf_4
va2 a2_src 0 pwl(0 0 {6.5*tp+0.3n-100p/2} 0 {6.5*tp+0.3n+100p/2} {vdd} {7.5*tp+0.3n-100p/2} {vdd}
+ {7.5*tp+0.3n+100p/2} 0 {8.5*tp+0.3n-100p/2} 0 {8.5*tp+0.3n+100p/2} {vdd} {9.5*tp+0.3n-100p/2}
+ {vdd} {9.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd}
+ {12.5*tp+0.3n-100p/2} {vdd} {12.5*tp+0.3n+100p/2} 0 {13.5*tp+0.3n-100p/2} 0 {13.5*tp+0.3n+100p/2}
+ {vdd} {14.5*tp+0.3n-100p/2} {vdd} {14.5*tp+0.3n+100p/2} 0)
xba2 a2 a2_src vbench 0 sg13g2_buf_4
va3 a3_src 0 pwl(0 0 {6.5*tp+0.3n-100p/2} 0 {6.5*tp+0.3n+100p/2} {vdd} {7.5*tp+0.3n-100p/2} {vdd}
+ {7.5*tp+0.3n+100p/2} 0 {8.5*tp+0.3n-100p/2} 0 {8.5*tp+0.3n+100p/2} {vdd} {9.5*tp+0.3n-100p/2}
+ {vdd} {9.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd}
+ {12.5*tp+0.3n-100p/2} {vdd} {12.5*tp+0.3n+100p/2} 0 {13.5*tp+0.3n-100p/2} 0 {13.5*tp+0.3n+100p/2}
+ {vdd} {14.5*tp+0.3n-100p/2} {vdd} {14.5*tp+0.3n+100p/2} 0)
xba3 a3 a3_src vbench 0 sg13g2_buf_4
vd0 d0_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd0 d0 d0_src vbench 0 sg13g2_buf_4
vd1 d1_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd1 d1 d1_src vbench 0 sg13g2_buf_4
vd2 d2_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd2 d2 d2_src vbench 0 sg13g2_buf_4
vd3 d3_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd3 d3 d3_src vbench 0 sg13g2_buf_4
vd4 d4_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd4 d4 d4_src vbench 0 sg13g2_buf_4
vd5 d5_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd5 d5 d5_src vbench 0 sg13g2_buf_4
vd6 d6_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd6 d6 d6_src vbench 0 sg13g2_buf_4
vd7 d7_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd7 d7 d7_src vbench 0 sg13g2_buf_4
vd8 d8_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd8 d8 d8_src vbench 0 sg13g2_buf_4
vd9 d9_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd9 d9 d9_src vbench 0 sg13g2_buf_4
vd10 d10_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd10 d10 d10_src vbench 0 sg13g2_buf_4
vd11 d11_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd11 d11 d11_src vbench 0 sg13g2_buf_4
vd12 d12_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd12 d12 d12_src vbench 0 sg13g2_buf_4
vd13 d13_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd13 d13 d13_src vbench 0 sg13g2_buf_4
vd14 d14_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd14 d14 d14_src vbench 0 sg13g2_buf_4
vd15 d15_src 0 pwl(0 0 {5.5*tp+0.3n-100p/2} 0 {5.5*tp+0.3n+100p/2} {vdd} {6.5*tp+0.3n-100p/2} {vdd}
+ {6.5*tp+0.3n+100p/2} 0 {11.5*tp+0.3n-100p/2} 0 {11.5*tp+0.3n+100p/2} {vdd})
xbd15 d15 d15_src vbench 0 sg13g2_buf_4

* each Q drives a standard-cell input and wire
xlq0 qload0 q0 vdd 0 sg13g2_inv_1
xwq0 q0 0 cparasitic c=5f
xlq1 qload1 q1 vdd 0 sg13g2_inv_1
xwq1 q1 0 cparasitic c=5f
xlq2 qload2 q2 vdd 0 sg13g2_inv_1
xwq2 q2 0 cparasitic c=5f
xlq3 qload3 q3 vdd 0 sg13g2_inv_1
xwq3 q3 0 cparasitic c=5f
xlq4 qload4 q4 vdd 0 sg13g2_inv_1
xwq4 q4 0 cparasitic c=5f
xlq5 qload5 q5 vdd 0 sg13g2_inv_1
xwq5 q5 0 cparasitic c=5f
xlq6 qload6 q6 vdd 0 sg13g2_inv_1
xwq6 q6 0 cparasitic c=5f
xlq7 qload7 q7 vdd 0 sg13g2_inv_1
xwq7 q7 0 cparasitic c=5f
xlq8 qload8 q8 vdd 0 sg13g2_inv_1
xwq8 q8 0 cparasitic c=5f
xlq9 qload9 q9 vdd 0 sg13g2_inv_1
xwq9 q9 0 cparasitic c=5f
xlq10 qload10 q10 vdd 0 sg13g2_inv_1
xwq10 q10 0 cparasitic c=5f
xlq11 qload11 q11 vdd 0 sg13g2_inv_1
xwq11 q11 0 cparasitic c=5f
xlq12 qload12 q12 vdd 0 sg13g2_inv_1
xwq12 q12 0 cparasitic c=5f
xlq13 qload13 q13 vdd 0 sg13g2_inv_1
xwq13 q13 0 cparasitic c=5f
xlq14 qload14 q14 vdd 0 sg13g2_inv_1
xwq14 q14 0 cparasitic c=5f
xlq15 qload15 q15 vdd 0 sg13g2_inv_1
xwq15 q15 0 cparasitic c=5f

* the macro as arbos_top joins it: periphery and cell array
xdut vdd 0 vddseq clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1
+ q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sleep reset_n ready bl0 bl1 bl2 bl3 bl4 bl5 bl6
+ bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10
+ blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 wa wa_n arbos_periph
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4
+ blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8
+ wl9 wl10 wl11 wl12 wl13 wl14 wl15 wa wa_n vdd 0 arbos_array

* stored pattern and starting state
.ic v(xarr.xc0_0.q)=0 v(xarr.xc0_0.qb)={vdd}
.ic v(xarr.xc0_1.q)=0 v(xarr.xc0_1.qb)={vdd}
.ic v(xarr.xc0_2.q)=0 v(xarr.xc0_2.qb)={vdd}
.ic v(xarr.xc0_3.q)=0 v(xarr.xc0_3.qb)={vdd}
.ic v(xarr.xc0_4.q)={vdd} v(xarr.xc0_4.qb)=0
.ic v(xarr.xc0_5.q)={vdd} v(xarr.xc0_5.qb)=0
.ic v(xarr.xc0_6.q)={vdd} v(xarr.xc0_6.qb)=0
.ic v(xarr.xc0_7.q)={vdd} v(xarr.xc0_7.qb)=0
.ic v(xarr.xc0_8.q)=0 v(xarr.xc0_8.qb)={vdd}
.ic v(xarr.xc0_9.q)=0 v(xarr.xc0_9.qb)={vdd}
.ic v(xarr.xc0_10.q)=0 v(xarr.xc0_10.qb)={vdd}
.ic v(xarr.xc0_11.q)=0 v(xarr.xc0_11.qb)={vdd}
.ic v(xarr.xc0_12.q)={vdd} v(xarr.xc0_12.qb)=0
.ic v(xarr.xc0_13.q)={vdd} v(xarr.xc0_13.qb)=0
.ic v(xarr.xc0_14.q)={vdd} v(xarr.xc0_14.qb)=0
.ic v(xarr.xc0_15.q)={vdd} v(xarr.xc0_15.qb)=0
.ic v(xarr.xc1_0.q)={vdd} v(xarr.xc1_0.qb)=0
.ic v(xarr.xc1_1.q)=0 v(xarr.xc1_1.qb)={vdd}
.ic v(xarr.xc1_2.q)=0 v(xarr.xc1_2.qb)={vdd}
.ic v(xarr.xc1_3.q)=0 v(xarr.xc1_3.qb)={vdd}
.ic v(xarr.xc1_4.q)=0 v(xarr.xc1_4.qb)={vdd}
.ic v(xarr.xc1_5.q)={vdd} v(xarr.xc1_5.qb)=0
.ic v(xarr.xc1_6.q)={vdd} v(xarr.xc1_6.qb)=0
.ic v(xarr.xc1_7.q)={vdd} v(xarr.xc1_7.qb)=0
.ic v(xarr.xc1_8.q)={vdd} v(xarr.xc1_8.qb)=0
.ic v(xarr.xc1_9.q)=0 v(xarr.xc1_9.qb)={vdd}
.ic v(xarr.xc1_10.q)=0 v(xarr.xc1_10.qb)={vdd}
.ic v(xarr.xc1_11.q)=0 v(xarr.xc1_11.qb)={vdd}
.ic v(xarr.xc1_12.q)=0 v(xarr.xc1_12.qb)={vdd}
.ic v(xarr.xc1_13.q)={vdd} v(xarr.xc1_13.qb)=0
.ic v(xarr.xc1_14.q)={vdd} v(xarr.xc1_14.qb)=0
.ic v(xarr.xc1_15.q)={vdd} v(xarr.xc1_15.qb)=0
.ic v(xarr.xc2_0.q)=0 v(xarr.xc2_0.qb)={vdd}
.ic v(xarr.xc2_1.q)={vdd} v(xarr.xc2_1.qb)=0
.ic v(xarr.xc2_2.q)=0 v(xarr.xc2_2.qb)={vdd}
.ic v(xarr.xc2_3.q)=0 v(xarr.xc2_3.qb)={vdd}
.ic v(xarr.xc2_4.q)={vdd} v(xarr.xc2_4.qb)=0
.ic v(xarr.xc2_5.q)=0 v(xarr.xc2_5.qb)={vdd}
.ic v(xarr.xc2_6.q)={vdd} v(xarr.xc2_6.qb)=0
.ic v(xarr.xc2_7.q)={vdd} v(xarr.xc2_7.qb)=0
.ic v(xarr.xc2_8.q)=0 v(xarr.xc2_8.qb)={vdd}
.ic v(xarr.xc2_9.q)={vdd} v(xarr.xc2_9.qb)=0
.ic v(xarr.xc2_10.q)=0 v(xarr.xc2_10.qb)={vdd}
.ic v(xarr.xc2_11.q)=0 v(xarr.xc2_11.qb)={vdd}
.ic v(xarr.xc2_12.q)={vdd} v(xarr.xc2_12.qb)=0
.ic v(xarr.xc2_13.q)=0 v(xarr.xc2_13.qb)={vdd}
.ic v(xarr.xc2_14.q)={vdd} v(xarr.xc2_14.qb)=0
.ic v(xarr.xc2_15.q)={vdd} v(xarr.xc2_15.qb)=0
.ic v(xarr.xc3_0.q)={vdd} v(xarr.xc3_0.qb)=0
.ic v(xarr.xc3_1.q)={vdd} v(xarr.xc3_1.qb)=0
.ic v(xarr.xc3_2.q)=0 v(xarr.xc3_2.qb)={vdd}
.ic v(xarr.xc3_3.q)=0 v(xarr.xc3_3.qb)={vdd}
.ic v(xarr.xc3_4.q)=0 v(xarr.xc3_4.qb)={vdd}
.ic v(xarr.xc3_5.q)=0 v(xarr.xc3_5.qb)={vdd}
.ic v(xarr.xc3_6.q)={vdd} v(xarr.xc3_6.qb)=0
.ic v(xarr.xc3_7.q)={vdd} v(xarr.xc3_7.qb)=0
.ic v(xarr.xc3_8.q)={vdd} v(xarr.xc3_8.qb)=0
.ic v(xarr.xc3_9.q)={vdd} v(xarr.xc3_9.qb)=0
.ic v(xarr.xc3_10.q)=0 v(xarr.xc3_10.qb)={vdd}
.ic v(xarr.xc3_11.q)=0 v(xarr.xc3_11.qb)={vdd}
.ic v(xarr.xc3_12.q)=0 v(xarr.xc3_12.qb)={vdd}
.ic v(xarr.xc3_13.q)=0 v(xarr.xc3_13.qb)={vdd}
.ic v(xarr.xc3_14.q)={vdd} v(xarr.xc3_14.qb)=0
.ic v(xarr.xc3_15.q)={vdd} v(xarr.xc3_15.qb)=0
.ic v(xarr.xc4_0.q)=0 v(xarr.xc4_0.qb)={vdd}
.ic v(xarr.xc4_1.q)=0 v(xarr.xc4_1.qb)={vdd}
.ic v(xarr.xc4_2.q)={vdd} v(xarr.xc4_2.qb)=0
.ic v(xarr.xc4_3.q)=0 v(xarr.xc4_3.qb)={vdd}
.ic v(xarr.xc4_4.q)={vdd} v(xarr.xc4_4.qb)=0
.ic v(xarr.xc4_5.q)={vdd} v(xarr.xc4_5.qb)=0
.ic v(xarr.xc4_6.q)=0 v(xarr.xc4_6.qb)={vdd}
.ic v(xarr.xc4_7.q)={vdd} v(xarr.xc4_7.qb)=0
.ic v(xarr.xc4_8.q)=0 v(xarr.xc4_8.qb)={vdd}
.ic v(xarr.xc4_9.q)=0 v(xarr.xc4_9.qb)={vdd}
.ic v(xarr.xc4_10.q)={vdd} v(xarr.xc4_10.qb)=0
.ic v(xarr.xc4_11.q)=0 v(xarr.xc4_11.qb)={vdd}
.ic v(xarr.xc4_12.q)={vdd} v(xarr.xc4_12.qb)=0
.ic v(xarr.xc4_13.q)={vdd} v(xarr.xc4_13.qb)=0
.ic v(xarr.xc4_14.q)=0 v(xarr.xc4_14.qb)={vdd}
.ic v(xarr.xc4_15.q)={vdd} v(xarr.xc4_15.qb)=0
.ic v(xarr.xc5_0.q)={vdd} v(xarr.xc5_0.qb)=0
.ic v(xarr.xc5_1.q)=0 v(xarr.xc5_1.qb)={vdd}
.ic v(xarr.xc5_2.q)={vdd} v(xarr.xc5_2.qb)=0
.ic v(xarr.xc5_3.q)=0 v(xarr.xc5_3.qb)={vdd}
.ic v(xarr.xc5_4.q)=0 v(xarr.xc5_4.qb)={vdd}
.ic v(xarr.xc5_5.q)={vdd} v(xarr.xc5_5.qb)=0
.ic v(xarr.xc5_6.q)=0 v(xarr.xc5_6.qb)={vdd}
.ic v(xarr.xc5_7.q)={vdd} v(xarr.xc5_7.qb)=0
.ic v(xarr.xc5_8.q)={vdd} v(xarr.xc5_8.qb)=0
.ic v(xarr.xc5_9.q)=0 v(xarr.xc5_9.qb)={vdd}
.ic v(xarr.xc5_10.q)={vdd} v(xarr.xc5_10.qb)=0
.ic v(xarr.xc5_11.q)=0 v(xarr.xc5_11.qb)={vdd}
.ic v(xarr.xc5_12.q)=0 v(xarr.xc5_12.qb)={vdd}
.ic v(xarr.xc5_13.q)={vdd} v(xarr.xc5_13.qb)=0
.ic v(xarr.xc5_14.q)=0 v(xarr.xc5_14.qb)={vdd}
.ic v(xarr.xc5_15.q)={vdd} v(xarr.xc5_15.qb)=0
.ic v(xarr.xc6_0.q)=0 v(xarr.xc6_0.qb)={vdd}
.ic v(xarr.xc6_1.q)={vdd} v(xarr.xc6_1.qb)=0
.ic v(xarr.xc6_2.q)={vdd} v(xarr.xc6_2.qb)=0
.ic v(xarr.xc6_3.q)=0 v(xarr.xc6_3.qb)={vdd}
.ic v(xarr.xc6_4.q)={vdd} v(xarr.xc6_4.qb)=0
.ic v(xarr.xc6_5.q)=0 v(xarr.xc6_5.qb)={vdd}
.ic v(xarr.xc6_6.q)=0 v(xarr.xc6_6.qb)={vdd}
.ic v(xarr.xc6_7.q)={vdd} v(xarr.xc6_7.qb)=0
.ic v(xarr.xc6_8.q)=0 v(xarr.xc6_8.qb)={vdd}
.ic v(xarr.xc6_9.q)={vdd} v(xarr.xc6_9.qb)=0
.ic v(xarr.xc6_10.q)={vdd} v(xarr.xc6_10.qb)=0
.ic v(xarr.xc6_11.q)=0 v(xarr.xc6_11.qb)={vdd}
.ic v(xarr.xc6_12.q)={vdd} v(xarr.xc6_12.qb)=0
.ic v(xarr.xc6_13.q)=0 v(xarr.xc6_13.qb)={vdd}
.ic v(xarr.xc6_14.q)=0 v(xarr.xc6_14.qb)={vdd}
.ic v(xarr.xc6_15.q)={vdd} v(xarr.xc6_15.qb)=0
.ic v(xarr.xc7_0.q)={vdd} v(xarr.xc7_0.qb)=0
.ic v(xarr.xc7_1.q)={vdd} v(xarr.xc7_1.qb)=0
.ic v(xarr.xc7_2.q)={vdd} v(xarr.xc7_2.qb)=0
.ic v(xarr.xc7_3.q)=0 v(xarr.xc7_3.qb)={vdd}
.ic v(xarr.xc7_4.q)=0 v(xarr.xc7_4.qb)={vdd}
.ic v(xarr.xc7_5.q)=0 v(xarr.xc7_5.qb)={vdd}
.ic v(xarr.xc7_6.q)=0 v(xarr.xc7_6.qb)={vdd}
.ic v(xarr.xc7_7.q)={vdd} v(xarr.xc7_7.qb)=0
.ic v(xarr.xc7_8.q)={vdd} v(xarr.xc7_8.qb)=0
.ic v(xarr.xc7_9.q)={vdd} v(xarr.xc7_9.qb)=0
.ic v(xarr.xc7_10.q)={vdd} v(xarr.xc7_10.qb)=0
.ic v(xarr.xc7_11.q)=0 v(xarr.xc7_11.qb)={vdd}
.ic v(xarr.xc7_12.q)=0 v(xarr.xc7_12.qb)={vdd}
.ic v(xarr.xc7_13.q)=0 v(xarr.xc7_13.qb)={vdd}
.ic v(xarr.xc7_14.q)=0 v(xarr.xc7_14.qb)={vdd}
.ic v(xarr.xc7_15.q)={vdd} v(xarr.xc7_15.qb)=0
.ic v(xarr.xc8_0.q)=0 v(xarr.xc8_0.qb)={vdd}
.ic v(xarr.xc8_1.q)=0 v(xarr.xc8_1.qb)={vdd}
.ic v(xarr.xc8_2.q)=0 v(xarr.xc8_2.qb)={vdd}
.ic v(xarr.xc8_3.q)={vdd} v(xarr.xc8_3.qb)=0
.ic v(xarr.xc8_4.q)={vdd} v(xarr.xc8_4.qb)=0
.ic v(xarr.xc8_5.q)={vdd} v(xarr.xc8_5.qb)=0
.ic v(xarr.xc8_6.q)={vdd} v(xarr.xc8_6.qb)=0
.ic v(xarr.xc8_7.q)=0 v(xarr.xc8_7.qb)={vdd}
.ic v(xarr.xc8_8.q)=0 v(xarr.xc8_8.qb)={vdd}
.ic v(xarr.xc8_9.q)=0 v(xarr.xc8_9.qb)={vdd}
.ic v(xarr.xc8_10.q)=0 v(xarr.xc8_10.qb)={vdd}
.ic v(xarr.xc8_11.q)={vdd} v(xarr.xc8_11.qb)=0
.ic v(xarr.xc8_12.q)={vdd} v(xarr.xc8_12.qb)=0
.ic v(xarr.xc8_13.q)={vdd} v(xarr.xc8_13.qb)=0
.ic v(xarr.xc8_14.q)={vdd} v(xarr.xc8_14.qb)=0
.ic v(xarr.xc8_15.q)=0 v(xarr.xc8_15.qb)={vdd}
.ic v(xarr.xc9_0.q)={vdd} v(xarr.xc9_0.qb)=0
.ic v(xarr.xc9_1.q)=0 v(xarr.xc9_1.qb)={vdd}
.ic v(xarr.xc9_2.q)=0 v(xarr.xc9_2.qb)={vdd}
.ic v(xarr.xc9_3.q)={vdd} v(xarr.xc9_3.qb)=0
.ic v(xarr.xc9_4.q)=0 v(xarr.xc9_4.qb)={vdd}
.ic v(xarr.xc9_5.q)={vdd} v(xarr.xc9_5.qb)=0
.ic v(xarr.xc9_6.q)={vdd} v(xarr.xc9_6.qb)=0
.ic v(xarr.xc9_7.q)=0 v(xarr.xc9_7.qb)={vdd}
.ic v(xarr.xc9_8.q)={vdd} v(xarr.xc9_8.qb)=0
.ic v(xarr.xc9_9.q)=0 v(xarr.xc9_9.qb)={vdd}
.ic v(xarr.xc9_10.q)=0 v(xarr.xc9_10.qb)={vdd}
.ic v(xarr.xc9_11.q)={vdd} v(xarr.xc9_11.qb)=0
.ic v(xarr.xc9_12.q)=0 v(xarr.xc9_12.qb)={vdd}
.ic v(xarr.xc9_13.q)={vdd} v(xarr.xc9_13.qb)=0
.ic v(xarr.xc9_14.q)={vdd} v(xarr.xc9_14.qb)=0
.ic v(xarr.xc9_15.q)=0 v(xarr.xc9_15.qb)={vdd}
.ic v(xarr.xc10_0.q)=0 v(xarr.xc10_0.qb)={vdd}
.ic v(xarr.xc10_1.q)={vdd} v(xarr.xc10_1.qb)=0
.ic v(xarr.xc10_2.q)=0 v(xarr.xc10_2.qb)={vdd}
.ic v(xarr.xc10_3.q)={vdd} v(xarr.xc10_3.qb)=0
.ic v(xarr.xc10_4.q)={vdd} v(xarr.xc10_4.qb)=0
.ic v(xarr.xc10_5.q)=0 v(xarr.xc10_5.qb)={vdd}
.ic v(xarr.xc10_6.q)={vdd} v(xarr.xc10_6.qb)=0
.ic v(xarr.xc10_7.q)=0 v(xarr.xc10_7.qb)={vdd}
.ic v(xarr.xc10_8.q)=0 v(xarr.xc10_8.qb)={vdd}
.ic v(xarr.xc10_9.q)={vdd} v(xarr.xc10_9.qb)=0
.ic v(xarr.xc10_10.q)=0 v(xarr.xc10_10.qb)={vdd}
.ic v(xarr.xc10_11.q)={vdd} v(xarr.xc10_11.qb)=0
.ic v(xarr.xc10_12.q)={vdd} v(xarr.xc10_12.qb)=0
.ic v(xarr.xc10_13.q)=0 v(xarr.xc10_13.qb)={vdd}
.ic v(xarr.xc10_14.q)={vdd} v(xarr.xc10_14.qb)=0
.ic v(xarr.xc10_15.q)=0 v(xarr.xc10_15.qb)={vdd}
.ic v(xarr.xc11_0.q)={vdd} v(xarr.xc11_0.qb)=0
.ic v(xarr.xc11_1.q)={vdd} v(xarr.xc11_1.qb)=0
.ic v(xarr.xc11_2.q)=0 v(xarr.xc11_2.qb)={vdd}
.ic v(xarr.xc11_3.q)={vdd} v(xarr.xc11_3.qb)=0
.ic v(xarr.xc11_4.q)=0 v(xarr.xc11_4.qb)={vdd}
.ic v(xarr.xc11_5.q)=0 v(xarr.xc11_5.qb)={vdd}
.ic v(xarr.xc11_6.q)={vdd} v(xarr.xc11_6.qb)=0
.ic v(xarr.xc11_7.q)=0 v(xarr.xc11_7.qb)={vdd}
.ic v(xarr.xc11_8.q)={vdd} v(xarr.xc11_8.qb)=0
.ic v(xarr.xc11_9.q)={vdd} v(xarr.xc11_9.qb)=0
.ic v(xarr.xc11_10.q)=0 v(xarr.xc11_10.qb)={vdd}
.ic v(xarr.xc11_11.q)={vdd} v(xarr.xc11_11.qb)=0
.ic v(xarr.xc11_12.q)=0 v(xarr.xc11_12.qb)={vdd}
.ic v(xarr.xc11_13.q)=0 v(xarr.xc11_13.qb)={vdd}
.ic v(xarr.xc11_14.q)={vdd} v(xarr.xc11_14.qb)=0
.ic v(xarr.xc11_15.q)=0 v(xarr.xc11_15.qb)={vdd}
.ic v(xarr.xc12_0.q)=0 v(xarr.xc12_0.qb)={vdd}
.ic v(xarr.xc12_1.q)=0 v(xarr.xc12_1.qb)={vdd}
.ic v(xarr.xc12_2.q)={vdd} v(xarr.xc12_2.qb)=0
.ic v(xarr.xc12_3.q)={vdd} v(xarr.xc12_3.qb)=0
.ic v(xarr.xc12_4.q)={vdd} v(xarr.xc12_4.qb)=0
.ic v(xarr.xc12_5.q)={vdd} v(xarr.xc12_5.qb)=0
.ic v(xarr.xc12_6.q)=0 v(xarr.xc12_6.qb)={vdd}
.ic v(xarr.xc12_7.q)=0 v(xarr.xc12_7.qb)={vdd}
.ic v(xarr.xc12_8.q)=0 v(xarr.xc12_8.qb)={vdd}
.ic v(xarr.xc12_9.q)=0 v(xarr.xc12_9.qb)={vdd}
.ic v(xarr.xc12_10.q)={vdd} v(xarr.xc12_10.qb)=0
.ic v(xarr.xc12_11.q)={vdd} v(xarr.xc12_11.qb)=0
.ic v(xarr.xc12_12.q)={vdd} v(xarr.xc12_12.qb)=0
.ic v(xarr.xc12_13.q)={vdd} v(xarr.xc12_13.qb)=0
.ic v(xarr.xc12_14.q)=0 v(xarr.xc12_14.qb)={vdd}
.ic v(xarr.xc12_15.q)=0 v(xarr.xc12_15.qb)={vdd}
.ic v(xarr.xc13_0.q)={vdd} v(xarr.xc13_0.qb)=0
.ic v(xarr.xc13_1.q)=0 v(xarr.xc13_1.qb)={vdd}
.ic v(xarr.xc13_2.q)={vdd} v(xarr.xc13_2.qb)=0
.ic v(xarr.xc13_3.q)={vdd} v(xarr.xc13_3.qb)=0
.ic v(xarr.xc13_4.q)=0 v(xarr.xc13_4.qb)={vdd}
.ic v(xarr.xc13_5.q)={vdd} v(xarr.xc13_5.qb)=0
.ic v(xarr.xc13_6.q)=0 v(xarr.xc13_6.qb)={vdd}
.ic v(xarr.xc13_7.q)=0 v(xarr.xc13_7.qb)={vdd}
.ic v(xarr.xc13_8.q)={vdd} v(xarr.xc13_8.qb)=0
.ic v(xarr.xc13_9.q)=0 v(xarr.xc13_9.qb)={vdd}
.ic v(xarr.xc13_10.q)={vdd} v(xarr.xc13_10.qb)=0
.ic v(xarr.xc13_11.q)={vdd} v(xarr.xc13_11.qb)=0
.ic v(xarr.xc13_12.q)=0 v(xarr.xc13_12.qb)={vdd}
.ic v(xarr.xc13_13.q)={vdd} v(xarr.xc13_13.qb)=0
.ic v(xarr.xc13_14.q)=0 v(xarr.xc13_14.qb)={vdd}
.ic v(xarr.xc13_15.q)=0 v(xarr.xc13_15.qb)={vdd}
.ic v(xarr.xc14_0.q)=0 v(xarr.xc14_0.qb)={vdd}
.ic v(xarr.xc14_1.q)={vdd} v(xarr.xc14_1.qb)=0
.ic v(xarr.xc14_2.q)={vdd} v(xarr.xc14_2.qb)=0
.ic v(xarr.xc14_3.q)={vdd} v(xarr.xc14_3.qb)=0
.ic v(xarr.xc14_4.q)={vdd} v(xarr.xc14_4.qb)=0
.ic v(xarr.xc14_5.q)=0 v(xarr.xc14_5.qb)={vdd}
.ic v(xarr.xc14_6.q)=0 v(xarr.xc14_6.qb)={vdd}
.ic v(xarr.xc14_7.q)=0 v(xarr.xc14_7.qb)={vdd}
.ic v(xarr.xc14_8.q)=0 v(xarr.xc14_8.qb)={vdd}
.ic v(xarr.xc14_9.q)={vdd} v(xarr.xc14_9.qb)=0
.ic v(xarr.xc14_10.q)={vdd} v(xarr.xc14_10.qb)=0
.ic v(xarr.xc14_11.q)={vdd} v(xarr.xc14_11.qb)=0
.ic v(xarr.xc14_12.q)={vdd} v(xarr.xc14_12.qb)=0
.ic v(xarr.xc14_13.q)=0 v(xarr.xc14_13.qb)={vdd}
.ic v(xarr.xc14_14.q)=0 v(xarr.xc14_14.qb)={vdd}
.ic v(xarr.xc14_15.q)=0 v(xarr.xc14_15.qb)={vdd}
.ic v(xarr.xc15_0.q)={vdd} v(xarr.xc15_0.qb)=0
.ic v(xarr.xc15_1.q)={vdd} v(xarr.xc15_1.qb)=0
.ic v(xarr.xc15_2.q)={vdd} v(xarr.xc15_2.qb)=0
.ic v(xarr.xc15_3.q)={vdd} v(xarr.xc15_3.qb)=0
.ic v(xarr.xc15_4.q)=0 v(xarr.xc15_4.qb)={vdd}
.ic v(xarr.xc15_5.q)=0 v(xarr.xc15_5.qb)={vdd}
.ic v(xarr.xc15_6.q)=0 v(xarr.xc15_6.qb)={vdd}
.ic v(xarr.xc15_7.q)=0 v(xarr.xc15_7.qb)={vdd}
.ic v(xarr.xc15_8.q)={vdd} v(xarr.xc15_8.qb)=0
.ic v(xarr.xc15_9.q)={vdd} v(xarr.xc15_9.qb)=0
.ic v(xarr.xc15_10.q)={vdd} v(xarr.xc15_10.qb)=0
.ic v(xarr.xc15_11.q)={vdd} v(xarr.xc15_11.qb)=0
.ic v(xarr.xc15_12.q)=0 v(xarr.xc15_12.qb)={vdd}
.ic v(xarr.xc15_13.q)=0 v(xarr.xc15_13.qb)={vdd}
.ic v(xarr.xc15_14.q)=0 v(xarr.xc15_14.qb)={vdd}
.ic v(xarr.xc15_15.q)=0 v(xarr.xc15_15.qb)={vdd}
.ic v(xarr.vddc0)={vdd} v(xarr.vddc1)={vdd} v(xarr.vddc2)={vdd} v(xarr.vddc3)={vdd} v(xarr.vddc4)={vdd} v(xarr.vddc5)={vdd} v(xarr.vddc6)={vdd} v(xarr.vddc7)={vdd} v(xarr.vddc8)={vdd} v(xarr.vddc9)={vdd} v(xarr.vddc10)={vdd} v(xarr.vddc11)={vdd} v(xarr.vddc12)={vdd} v(xarr.vddc13)={vdd} v(xarr.vddc14)={vdd} v(xarr.vddc15)={vdd}
.ic v(xdut.vddp)=0

.csparam tstop = {17.2*tp}
.csparam supply = {vdd}
* KLU takes half the time of the default solver here
.options klu method=trap reltol=1e-4
.control
save v(clk) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4)
save v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
save v(q13) v(q14) v(q15) v(xdut.sae) v(xdut.pre_n) v(xdut.vddp) v(wl0) v(wl1)
save v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9)
save v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(bl0) v(bl1)
save v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9)
save v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15) v(blb0) v(blb1)
save v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(blb8) v(blb9)
save v(blb10) v(blb11) v(blb12) v(blb13) v(blb14) v(blb15) i(vdd) i(vseq)
save v(xarr.xc0_0.q) v(xarr.xc1_1.q) v(xarr.xc2_2.q) v(xarr.xc3_3.q) v(xarr.xc4_4.q) v(xarr.xc5_5.q) v(xarr.xc6_6.q) v(xarr.xc7_7.q)
save v(xarr.xc8_8.q) v(xarr.xc9_9.q) v(xarr.xc10_10.q) v(xarr.xc11_11.q) v(xarr.xc12_12.q) v(xarr.xc13_13.q) v(xarr.xc14_14.q) v(xarr.xc15_15.q)
tran 20p $&tstop 0 100p
set wr_singlescale
set wr_vecnames
wrdata macro.dat v(clk) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.sae) v(xdut.pre_n) v(xdut.vddp) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15) v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(blb8) v(blb9) v(blb10) v(blb11) v(blb12) v(blb13) v(blb14) v(blb15) i(vdd) i(vseq) v(xarr.xc0_0.q) v(xarr.xc1_1.q) v(xarr.xc2_2.q) v(xarr.xc3_3.q) v(xarr.xc4_4.q) v(xarr.xc5_5.q) v(xarr.xc6_6.q) v(xarr.xc7_7.q) v(xarr.xc8_8.q) v(xarr.xc9_9.q) v(xarr.xc10_10.q) v(xarr.xc11_11.q) v(xarr.xc12_12.q) v(xarr.xc13_13.q) v(xarr.xc14_14.q) v(xarr.xc15_15.q)
echo "$&supply" > supply.txt
rusage all
.endc
.end
