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
xiso wap iso lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wa wa_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 arbos_iso

* clock pins of the 22 input flops, as gate loads
xldckn1 0 ck 0 0 sg13_lv_nmos w=6.6u l=0.13u
xldckn2 0 ck 0 0 sg13_lv_nmos w=3.3u l=0.20u
xldckp1 vddp ck vddp vddp sg13_lv_pmos w=6.6u l=0.13u
xldckp2 vddp ck vddp vddp sg13_lv_pmos w=3.3u l=0.20u
xldckbn1 0 ckb 0 0 sg13_lv_nmos w=6.6u l=0.13u
xldckbn2 0 ckb 0 0 sg13_lv_nmos w=3.3u l=0.20u
xldckbp1 vddp ckb vddp vddp sg13_lv_pmos w=6.6u l=0.13u
xldckbp2 vddp ckb vddp vddp sg13_lv_pmos w=3.3u l=0.20u

* the other 14 columns on PRE_N, WEN, WA and WA_N, as gate loads
xldpre vddp pre_n vddp vddp sg13_lv_pmos w=28u l=0.13u
xldwen 0 wen 0 0 sg13_lv_nmos w=28u l=0.13u
xldwa vdd wa vdd vdd sg13_lv_pmos w=8.4u l=0.13u
xldwan vdd wa_n vdd vdd sg13_lv_pmos w=2.1u l=0.30u
xwwa wa 0 cparasitic c=9.6f
xwwan wa_n 0 cparasitic c=9.6f

* the other 14 cells of word 0, bit lines held at the precharge level
xwwl0 wl0 0 cparasitic c=9.6f
xr2 vddp vddp wl0 vdd vdd 0 arbos_bitcell
xr3 vddp vddp wl0 vdd vdd 0 arbos_bitcell
xr4 vddp vddp wl0 vdd vdd 0 arbos_bitcell
xr5 vddp vddp wl0 vdd vdd 0 arbos_bitcell
xr6 vddp vddp wl0 vdd vdd 0 arbos_bitcell
xr7 vddp vddp wl0 vdd vdd 0 arbos_bitcell
xr8 vddp vddp wl0 vdd vdd 0 arbos_bitcell
xr9 vddp vddp wl0 vdd vdd 0 arbos_bitcell
xr10 vddp vddp wl0 vdd vdd 0 arbos_bitcell
xr11 vddp vddp wl0 vdd vdd 0 arbos_bitcell
xr12 vddp vddp wl0 vdd vdd 0 arbos_bitcell
xr13 vddp vddp wl0 vdd vdd 0 arbos_bitcell
xr14 vddp vddp wl0 vdd vdd 0 arbos_bitcell
xr15 vddp vddp wl0 vdd vdd 0 arbos_bitcell

* column a
xprea bla blba pre_n vddp arbos_precharge
xdrva bla blba lo wen vddp 0 arbos_writedrv
xswa vddca wa wa_n vdd 0 arbos_colsw
xwbla bla 0 cparasitic c=7.6f
xwblba blba 0 cparasitic c=7.6f
xwvca vddca 0 cparasitic c=7.6f
xa0 bla blba wl0 vddca vdd 0 arbos_bitcell
xa1 bla blba wl1 vddca vdd 0 arbos_bitcell
xa2 bla blba wl2 vddca vdd 0 arbos_bitcell
xa3 bla blba wl3 vddca vdd 0 arbos_bitcell
xa4 bla blba wl4 vddca vdd 0 arbos_bitcell
xa5 bla blba wl5 vddca vdd 0 arbos_bitcell
xa6 bla blba wl6 vddca vdd 0 arbos_bitcell
xa7 bla blba wl7 vddca vdd 0 arbos_bitcell
xa8 bla blba wl8 vddca vdd 0 arbos_bitcell
xa9 bla blba wl9 vddca vdd 0 arbos_bitcell
xa10 bla blba wl10 vddca vdd 0 arbos_bitcell
xa11 bla blba wl11 vddca vdd 0 arbos_bitcell
xa12 bla blba wl12 vddca vdd 0 arbos_bitcell
xa13 bla blba wl13 vddca vdd 0 arbos_bitcell
xa14 bla blba wl14 vddca vdd 0 arbos_bitcell
xa15 bla blba wl15 vddca vdd 0 arbos_bitcell

* column b, weak cell on word 0
xpreb blb blbb pre_n vddp arbos_precharge
xdrvb blb blbb lo wen vddp 0 arbos_writedrv
xswb vddcb wa wa_n vdd 0 arbos_colsw
xwblb blb 0 cparasitic c=7.6f
xwblbb blbb 0 cparasitic c=7.6f
xwvcb vddcb 0 cparasitic c=7.6f
xb0 blb blbb wl0 vddcb vdd 0 weak_bitcell
xb1 blb blbb wl1 vddcb vdd 0 arbos_bitcell
xb2 blb blbb wl2 vddcb vdd 0 arbos_bitcell
xb3 blb blbb wl3 vddcb vdd 0 arbos_bitcell
xb4 blb blbb wl4 vddcb vdd 0 arbos_bitcell
xb5 blb blbb wl5 vddcb vdd 0 arbos_bitcell
xb6 blb blbb wl6 vddcb vdd 0 arbos_bitcell
xb7 blb blbb wl7 vddcb vdd 0 arbos_bitcell
xb8 blb blbb wl8 vddcb vdd 0 arbos_bitcell
xb9 blb blbb wl9 vddcb vdd 0 arbos_bitcell
xb10 blb blbb wl10 vddcb vdd 0 arbos_bitcell
xb11 blb blbb wl11 vddcb vdd 0 arbos_bitcell
xb12 blb blbb wl12 vddcb vdd 0 arbos_bitcell
xb13 blb blbb wl13 vddcb vdd 0 arbos_bitcell
xb14 blb blbb wl14 vddcb vdd 0 arbos_bitcell
xb15 blb blbb wl15 vddcb vdd 0 arbos_bitcell

* switching points of the partners of the written nodes
xspa spa vddca vdd 0 partner_inverter
xspb spb vddcb vdd 0 partner_inverter shift_n={-shift_pd} shift_p={-shift_pu}

* initial data
* the written cells hold 1 and take 0, the others alternate so that both
* states load the column; a symmetric cell left to the operating point can
* settle at its metastable point, so every cell gets its state here
.ic v(xa0.q)={vdd} v(xa0.qb)=0 v(xb0.q)={vdd} v(xb0.qb)=0
.ic v(xa1.q)=0 v(xa1.qb)={vdd} v(xb1.q)=0 v(xb1.qb)={vdd}
.ic v(xa2.q)={vdd} v(xa2.qb)=0 v(xb2.q)={vdd} v(xb2.qb)=0
.ic v(xa3.q)=0 v(xa3.qb)={vdd} v(xb3.q)=0 v(xb3.qb)={vdd}
.ic v(xa4.q)={vdd} v(xa4.qb)=0 v(xb4.q)={vdd} v(xb4.qb)=0
.ic v(xa5.q)=0 v(xa5.qb)={vdd} v(xb5.q)=0 v(xb5.qb)={vdd}
.ic v(xa6.q)={vdd} v(xa6.qb)=0 v(xb6.q)={vdd} v(xb6.qb)=0
.ic v(xa7.q)=0 v(xa7.qb)={vdd} v(xb7.q)=0 v(xb7.qb)={vdd}
.ic v(xa8.q)={vdd} v(xa8.qb)=0 v(xb8.q)={vdd} v(xb8.qb)=0
.ic v(xa9.q)=0 v(xa9.qb)={vdd} v(xb9.q)=0 v(xb9.qb)={vdd}
.ic v(xa10.q)={vdd} v(xa10.qb)=0 v(xb10.q)={vdd} v(xb10.qb)=0
.ic v(xa11.q)=0 v(xa11.qb)={vdd} v(xb11.q)=0 v(xb11.qb)={vdd}
.ic v(xa12.q)={vdd} v(xa12.qb)=0 v(xb12.q)={vdd} v(xb12.qb)=0
.ic v(xa13.q)=0 v(xa13.qb)={vdd} v(xb13.q)=0 v(xb13.qb)={vdd}
.ic v(xa14.q)={vdd} v(xa14.qb)=0 v(xb14.q)={vdd} v(xb14.qb)=0
.ic v(xa15.q)=0 v(xa15.qb)={vdd} v(xb15.q)=0 v(xb15.qb)={vdd}
.ic v(xr2.q)={vdd} v(xr2.qb)=0 v(xr3.q)=0 v(xr3.qb)={vdd}
.ic v(xr4.q)={vdd} v(xr4.qb)=0 v(xr5.q)=0 v(xr5.qb)={vdd}
.ic v(xr6.q)={vdd} v(xr6.qb)=0 v(xr7.q)=0 v(xr7.qb)={vdd}
.ic v(xr8.q)={vdd} v(xr8.qb)=0 v(xr9.q)=0 v(xr9.qb)={vdd}
.ic v(xr10.q)={vdd} v(xr10.qb)=0 v(xr11.q)=0 v(xr11.qb)={vdd}
.ic v(xr12.q)={vdd} v(xr12.qb)=0 v(xr13.q)=0 v(xr13.qb)={vdd}
.ic v(xr14.q)={vdd} v(xr14.qb)=0 v(xr15.q)=0 v(xr15.qb)={vdd}

* the operating point fails at ss and -20 c when the plain newton pass runs
* first, and converges by gmin stepping alone, so that pass is skipped
.options noopiter

.csparam supply = {vdd}
.csparam t_edge = {t_edge}
.csparam t_stop = {t_fall + 4n}
.control
save v(wl0) v(wa) v(vddca) v(vddcb) v(xa0.q) v(xa0.qb) v(xb0.q) v(xb0.qb) v(spa) v(spb)
tran 5p $&t_stop
let half = supply / 2
let near = 0.95 * supply

* pulse and word line
meas tran t_wl_rise when v(wl0)=$&half rise=1 from=$&t_edge > /dev/null
meas tran t_wl_fall when v(wl0)=$&half fall=1 from=$&t_edge > /dev/null
meas tran t_pulse_start when v(wa)=$&half rise=1 from=$&t_edge > /dev/null
meas tran t_pulse_end when v(wa)=$&half fall=1 from=$&t_edge > /dev/null
let t_pulse_ns = (t_pulse_end - t_pulse_start) * 1e9
echo "t_pulse_ns = $&t_pulse_ns"

* collapse level and restore of column a
meas tran v_col_v min v(vddca) from=$&t_pulse_start to=$&t_stop > /dev/null
let last = length(time) - 1
let v_end = v(vddca)[last]
if v_col_v ge near
  echo "VDDC stays within 5% of VDD, no collapse"
else
  if v_end lt near
    echo "VDDC is not restored by the end of the run"
  else
    meas tran t_back when v(vddca)=$&near rise=1 from=$&t_pulse_start > /dev/null
    let t_restore_ns = (t_back - t_pulse_end) * 1e9
    let restore_slack_ns = (t_wl_fall - t_back) * 1e9
    echo "t_restore_ns = $&t_restore_ns"
    echo "restore_slack_ns = $&restore_slack_ns"
  end
end

* written cells, flip time from the word-line edge and state after it falls
let flip_a = v(xa0.q) - v(xa0.qb)
let flip_b = v(xb0.q) - v(xb0.qb)
if vecmin(flip_a) lt 0
  meas tran t_cross_a when v(xa0.q)=v(xa0.qb) cross=1 > /dev/null
  let t_flip_ns = (t_cross_a - t_wl_rise) * 1e9
  echo "t_flip_ns = $&t_flip_ns"
else
  echo "nominal cell never flips"
end
if vecmin(flip_b) lt 0
  meas tran t_cross_b when v(xb0.q)=v(xb0.qb) cross=1 > /dev/null
  let weak_t_flip_ns = (t_cross_b - t_wl_rise) * 1e9
  echo "weak_t_flip_ns = $&weak_t_flip_ns"
else
  echo "weak cell never flips"
end

* written 1 against the switching point of its partner as WL falls. The
* driver leaves that bit line floating, and the old 0 has pulled it down.
meas tran written_v find v(xa0.qb) at=$&t_wl_fall > /dev/null
meas tran switch_v find v(spa) at=$&t_wl_fall > /dev/null
meas tran weak_written_v find v(xb0.qb) at=$&t_wl_fall > /dev/null
meas tran weak_switch_v find v(spb) at=$&t_wl_fall > /dev/null
meas tran weak_vddc_v find v(vddcb) at=$&t_wl_fall > /dev/null
let written_margin_mv = (written_v - switch_v) * 1000
let weak_written_margin_mv = (weak_written_v - weak_switch_v) * 1000
echo "written_margin_mv = $&written_margin_mv"
echo "weak_written_v = $&weak_written_v"
echo "weak_switch_v = $&weak_switch_v"
echo "weak_vddc_v = $&weak_vddc_v"
echo "weak_written_margin_mv = $&weak_written_margin_mv"

let write_ok = (v(xa0.q)[last] lt 0.1 * supply) * (v(xa0.qb)[last] gt 0.9 * supply)
let weak_write_ok = (v(xb0.q)[last] lt 0.1 * supply) * (v(xb0.qb)[last] gt 0.9 * supply)
echo "v_col_v = $&v_col_v"
echo "write_ok = $&write_ok"
echo "weak_write_ok = $&weak_write_ok"
.endc
.end
