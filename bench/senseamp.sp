senseamp: arbos_senseamp on a 16-cell bit-line pair, kickback and SAE to Q delay
.param edge = 50p
.param cycle = {period_ns * 1n}
.param t_pre = 0.5n
.param t_wl = 0.6n
.param t_wl_off = 1.2n
.param t_sae = 1.4n
.param t_off = {period_ns * 0.5n}

* word-line high levels in volts for cycles 1 and 2; row 0 pulls BL, row 1 pulls BLB
* the split is set by the level rather than the width, because a full-height
* word line moves a bit line by 100 mV in about 50 ps at tt
.param level_a1 = 0
.param level_b1 = 0
.param level_a2 = 0
.param level_b2 = 0

vsup vdd 0 {vdd}
vperiph vddp 0 {vdd}

* drivers
vprein pre_in 0 pwl(0 0 {t_pre} 0 {t_pre + edge} {vdd} {t_off + 0.2n} {vdd} {t_off + 0.2n + edge} 0
+ {cycle + t_pre} 0 {cycle + t_pre + edge} {vdd} {cycle + t_off + 0.2n} {vdd} {cycle + t_off + 0.2n + edge} 0)
xbpre pre_n pre_in vddp 0 sg13g2_buf_4
vsaein sae_in 0 pwl(0 0 {t_sae} 0 {t_sae + edge} {vdd} {t_off} {vdd} {t_off + edge} 0
+ {cycle + t_sae} 0 {cycle + t_sae + edge} {vdd} {cycle + t_off} {vdd} {cycle + t_off + edge} 0)
xbsae sae sae_in vddp 0 sg13g2_buf_4
visoin iso_in 0 pwl(0 {vdd} 0.3n {vdd} {0.3n + edge} 0)
xbiso iso iso_in vdd 0 sg13g2_buf_1
vwlin wl_in 0 pwl(0 {vdd} {t_wl} {vdd} {t_wl + edge} 0 {t_wl_off} 0 {t_wl_off + edge} {vdd}
+ {cycle + t_wl} {vdd} {cycle + t_wl + edge} 0 {cycle + t_wl_off} 0 {cycle + t_wl_off + edge} {vdd})
vwlsupa wla_sup 0 pwl(0 {level_a1} {cycle - 0.2n} {level_a1} {cycle - 0.1n} {level_a2})
vwlsupb wlb_sup 0 pwl(0 {level_b1} {cycle - 0.2n} {level_b1} {cycle - 0.1n} {level_b2})
xbwla wla wl_in wla_sup 0 sg13g2_inv_1
xbwlb wlb wl_in wlb_sup 0 sg13g2_inv_1
xtielo lo vddp 0 sg13g2_tielo

* the other 15 columns' SAE gates (tail and output precharge) and PRE_N gates
* (two pull-ups and the equaliser), as single devices to keep the bench fast
xldsaen 0 sae 0 0 sg13_lv_nmos w=15u l=0.13u
xldsaep vddp sae vddp vddp sg13_lv_pmos w=9u l=0.13u
xldpre vddp pre_n vddp vddp sg13_lv_pmos w=30u l=0.13u
* SAE and PRE_N run 63.4 um along the column periphery, the drawn array's width
xwsae sae 0 cparasitic c=12.7f
xwpre pre_n 0 cparasitic c=12.7f

* the other 15 cells of rows 0 and 1, whose own wiring makes up the word lines
xra1 vddp vddp wla vdd vdd 0 arbos_bitcell
xra2 vddp vddp wla vdd vdd 0 arbos_bitcell
xra3 vddp vddp wla vdd vdd 0 arbos_bitcell
xra4 vddp vddp wla vdd vdd 0 arbos_bitcell
xra5 vddp vddp wla vdd vdd 0 arbos_bitcell
xra6 vddp vddp wla vdd vdd 0 arbos_bitcell
xra7 vddp vddp wla vdd vdd 0 arbos_bitcell
xra8 vddp vddp wla vdd vdd 0 arbos_bitcell
xra9 vddp vddp wla vdd vdd 0 arbos_bitcell
xra10 vddp vddp wla vdd vdd 0 arbos_bitcell
xra11 vddp vddp wla vdd vdd 0 arbos_bitcell
xra12 vddp vddp wla vdd vdd 0 arbos_bitcell
xra13 vddp vddp wla vdd vdd 0 arbos_bitcell
xra14 vddp vddp wla vdd vdd 0 arbos_bitcell
xra15 vddp vddp wla vdd vdd 0 arbos_bitcell
xrb1 vddp vddp wlb vdd vdd 0 arbos_bitcell
xrb2 vddp vddp wlb vdd vdd 0 arbos_bitcell
xrb3 vddp vddp wlb vdd vdd 0 arbos_bitcell
xrb4 vddp vddp wlb vdd vdd 0 arbos_bitcell
xrb5 vddp vddp wlb vdd vdd 0 arbos_bitcell
xrb6 vddp vddp wlb vdd vdd 0 arbos_bitcell
xrb7 vddp vddp wlb vdd vdd 0 arbos_bitcell
xrb8 vddp vddp wlb vdd vdd 0 arbos_bitcell
xrb9 vddp vddp wlb vdd vdd 0 arbos_bitcell
xrb10 vddp vddp wlb vdd vdd 0 arbos_bitcell
xrb11 vddp vddp wlb vdd vdd 0 arbos_bitcell
xrb12 vddp vddp wlb vdd vdd 0 arbos_bitcell
xrb13 vddp vddp wlb vdd vdd 0 arbos_bitcell
xrb14 vddp vddp wlb vdd vdd 0 arbos_bitcell
xrb15 vddp vddp wlb vdd vdd 0 arbos_bitcell

* column; the extracted cells carry the bit lines' wiring
xdut bl blb sae iso q vddp 0 arbos_senseamp
xpre bl blb pre_n vddp arbos_precharge
xdrv bl blb lo lo vddp 0 arbos_writedrv
xc0 bl blb wla vdd vdd 0 arbos_bitcell
xc1 bl blb wlb vdd vdd 0 arbos_bitcell
xc2 bl blb 0 vdd vdd 0 arbos_bitcell
xc3 bl blb 0 vdd vdd 0 arbos_bitcell
xc4 bl blb 0 vdd vdd 0 arbos_bitcell
xc5 bl blb 0 vdd vdd 0 arbos_bitcell
xc6 bl blb 0 vdd vdd 0 arbos_bitcell
xc7 bl blb 0 vdd vdd 0 arbos_bitcell
xc8 bl blb 0 vdd vdd 0 arbos_bitcell
xc9 bl blb 0 vdd vdd 0 arbos_bitcell
xc10 bl blb 0 vdd vdd 0 arbos_bitcell
xc11 bl blb 0 vdd vdd 0 arbos_bitcell
xc12 bl blb 0 vdd vdd 0 arbos_bitcell
xc13 bl blb 0 vdd vdd 0 arbos_bitcell
xc14 bl blb 0 vdd vdd 0 arbos_bitcell
xc15 bl blb 0 vdd vdd 0 arbos_bitcell

* Q into its NAND input of arbos_iso, in the same column tile; the wire is
* taken as the tile's height, about 20 um
xlqp vddp q vddp vddp sg13_lv_pmos w=0.30u l=0.13u
xlqn 0 q 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwq q 0 cparasitic c=4f

.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xra1.q)={vdd} v(xra1.qb)=0 v(xra2.q)=0 v(xra2.qb)={vdd} v(xra3.q)={vdd} v(xra3.qb)=0 v(xra4.q)=0 v(xra4.qb)={vdd} v(xra5.q)={vdd} v(xra5.qb)=0 v(xra6.q)=0 v(xra6.qb)={vdd} v(xra7.q)={vdd} v(xra7.qb)=0 v(xra8.q)=0 v(xra8.qb)={vdd}
.ic v(xra9.q)={vdd} v(xra9.qb)=0 v(xra10.q)=0 v(xra10.qb)={vdd} v(xra11.q)={vdd} v(xra11.qb)=0 v(xra12.q)=0 v(xra12.qb)={vdd} v(xra13.q)={vdd} v(xra13.qb)=0 v(xra14.q)=0 v(xra14.qb)={vdd} v(xra15.q)={vdd} v(xra15.qb)=0
.ic v(xrb1.q)={vdd} v(xrb1.qb)=0 v(xrb2.q)=0 v(xrb2.qb)={vdd} v(xrb3.q)={vdd} v(xrb3.qb)=0 v(xrb4.q)=0 v(xrb4.qb)={vdd} v(xrb5.q)={vdd} v(xrb5.qb)=0 v(xrb6.q)=0 v(xrb6.qb)={vdd} v(xrb7.q)={vdd} v(xrb7.qb)=0 v(xrb8.q)=0 v(xrb8.qb)={vdd}
.ic v(xrb9.q)={vdd} v(xrb9.qb)=0 v(xrb10.q)=0 v(xrb10.qb)={vdd} v(xrb11.q)={vdd} v(xrb11.qb)=0 v(xrb12.q)=0 v(xrb12.qb)={vdd} v(xrb13.q)={vdd} v(xrb13.qb)=0 v(xrb14.q)=0 v(xrb14.qb)={vdd} v(xrb15.q)={vdd} v(xrb15.qb)=0

.csparam supply = {vdd}
.csparam t_split = {cycle + t_sae}
* Q is read 2 ns after the SAE source edge: at ss, -20 C, 0.95 V it settles
* about 1 ns after that edge, past the 0.8 ns read of the first bench
.csparam t_read = {cycle + t_sae + 2n}
.csparam t_stop = {cycle + t_sae + 2.05n}
.control
set noaskquit
let half = supply / 2
set half = "$&half"

* the 100 mV reads are the second of two reads one clock period apart, each
* after a read of the opposite value, because the amplifier's state depends on
* its previous decision

* word-line levels for a 100 mV split after a read of the opposite value
foreach side 1 -1
  let level_a = supply * ($side gt 0)
  let level_b = supply * ($side lt 0)
  alterparam level_a1 = $&level_a
  alterparam level_b1 = $&level_b
  set lo = 0
  set hi = 1
  repeat 10
    let y = ($lo + $hi) / 2
    let level_a = y * supply * ($side lt 0)
    let level_b = y * supply * ($side gt 0)
    alterparam level_a2 = $&level_a
    alterparam level_b2 = $&level_b
    reset
    save v(bl) v(blb)
    tran 50p $&t_stop
    meas tran split_bl find v(bl) at=$&t_split > /dev/null
    meas tran split_blb find v(blb) at=$&t_split > /dev/null
    let split = (split_bl - split_blb) * $side
    if split gt 0.1
      set hi = "$&y"
    else
      set lo = "$&y"
    end
    destroy all
  end
  if $side gt 0
    set level_one = $hi
  else
    set level_zero = $hi
  end
end

* reads of 1 after 0 and of 0 after 1 at 100 mV: SAE to Q delay, and the
* change of the split from SAE until the latch outputs are half a supply apart
set delay = 0
set kick = 0
set errors = 0
foreach side 1 -1
  let level_a = supply * ($side gt 0)
  let level_b = supply * ($side lt 0)
  alterparam level_a1 = $&level_a
  alterparam level_b1 = $&level_b
  if $side gt 0
    let level_a = 0
    let level_b = $level_one * supply
  else
    let level_a = $level_zero * supply
    let level_b = 0
  end
  alterparam level_a2 = $&level_a
  alterparam level_b2 = $&level_b
  reset
  save v(bl) v(blb) v(q) v(sae) v(xdut.sl) v(xdut.sr)
  * a 10 ps limit halves the run against a 2 ps one and moves SAE to Q by under 0.1%
  tran 2p $&t_stop 0 10p
  meas tran q_end find v(q) at=$&t_read > /dev/null
  let right = (q_end - $half) * $side
  if right gt 0
    meas tran t_sae_half when v(sae)=$half rise=1 from=$&t_split > /dev/null
    meas tran t_q_half when v(q)=$half cross=1 from=$&t_split > /dev/null
    let read_delay = t_q_half - t_sae_half
    if read_delay gt $delay
      set delay = "$&read_delay"
    end
    let split = v(bl) - v(blb)
    let apart = abs(v(xdut.sl) - v(xdut.sr))
    meas tran split_sae find split at=$&t_split > /dev/null
    meas tran t_decided when apart=$half rise=1 from=$&t_split > /dev/null
    let change = abs(split - split_sae)
    meas tran change_max max change from=$&t_split to=$&t_decided > /dev/null
    if change_max gt $kick
      set kick = "$&change_max"
    end
    let split_mv = 1000 * split_sae
    echo "read at $&split_mv mV: SAE to Q $&read_delay s, split change $&change_max V"
  else
    set errors = 1
    echo "the read at 100 mV on side $side gave the wrong output"
  end
  destroy all
end
if $errors = 0
  let t_sae_q_ns = 1e9 * $delay
  let kickback_mv = 1000 * $kick
  echo "t_sae_q_ns = $&t_sae_q_ns"
  echo "kickback_mv = $&kickback_mv"
end
.endc
.end
