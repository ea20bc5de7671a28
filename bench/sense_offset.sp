sense_offset: arbos_senseamp threshold after a read of 0 and after a read of 1, on its column's bit lines
.param edge = 50p
.param cycle = {period_ns * 1n}
.param t_pre = 0.5n
.param t_wl = 0.6n
.param t_wl_off = 1.2n
.param t_sae = 1.4n
.param t_off = {period_ns * 0.5n}
.param t_write = {t_wl_off - t_wl - edge}

* cell current in each of four cycles: a read of 0 (BL pulled), the first
* test read, a read of 1 (BLB pulled), the second test read. 20 uA gives a
* split of about 0.74 V at tt, near that of a cell read; the search sets the
* test currents
.param pull = 20u
.param pull_a1 = 0
.param pull_b1 = 0
.param pull_a3 = 0
.param pull_b3 = 0

vsup vdd 0 {vdd}
vperiph vddp 0 {vdd}

* drivers; only SAE keeps its buffer and the other columns' load, because its
* edge rate enters the offset; PRE_N, ISO and the write driver's inputs are ideal
vpre pre_n 0 pulse(0 {vdd} {t_pre} {edge} {edge} {t_off + 0.2n - t_pre - edge} {cycle})
vsaein sae_in 0 pulse(0 {vdd} {t_sae} {edge} {edge} {t_off - t_sae - edge} {cycle})
xbsae sae sae_in vddp 0 sg13g2_buf_4
viso iso 0 pwl(0 {vdd} 0.3n {vdd} {0.3n + edge} 0)
xldsaen 0 sae 0 0 sg13_lv_nmos w=15u l=0.13u
xldsaep vddp sae vddp vddp sg13_lv_pmos w=9u l=0.13u
xwsae sae 0 cparasitic c=12.7f

* accessed cell
ifull0 bl 0 pulse(0 {pull} {t_wl} {edge} {edge} {t_write})
itest1a bl 0 pulse(0 {pull_a1} {cycle + t_wl} {edge} {edge} {t_write})
itest1b blb 0 pulse(0 {pull_b1} {cycle + t_wl} {edge} {edge} {t_write})
ifull1 blb 0 pulse(0 {pull} {2 * cycle + t_wl} {edge} {edge} {t_write})
itest3a bl 0 pulse(0 {pull_a3} {3 * cycle + t_wl} {edge} {edge} {t_write})
itest3b blb 0 pulse(0 {pull_b3} {3 * cycle + t_wl} {edge} {edge} {t_write})

* the 16 extracted cells' bit-line load (11.7 fF from the split of a 4 uA
* pull, tt); the cells themselves moved offset and history by at most
* 0.23 mV and took three times as long
cbl bl 0 11.7f
cblb blb 0 11.7f

* column
xdut bl blb sae iso q vddp 0 arbos_senseamp
xpre bl blb pre_n vddp arbos_precharge
xdrv bl blb 0 0 vddp 0 arbos_writedrv

* Q into its NAND input of arbos_iso
xlqp vddp q vddp vddp sg13_lv_pmos w=0.30u l=0.13u
xlqn 0 q 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwq q 0 cparasitic c=4f

* a test read near the threshold leaves the latch metastable while it resolves.
* Trapezoidal integration stopped there with 'timestep too small' in 3 runs of
* 40 at the default tolerance and in 1 of 40 at reltol=1e-4, and moved a
* sample's offset by up to 5 mV; gear at reltol=1e-4 stays within 0.4 mV of a
* run at reltol=1e-5 with a 20 ps step limit
.options cshunt=1e-17 reltol=1e-4 method=gear

.csparam supply = {vdd}
.csparam t_split1 = {cycle + t_sae}
.csparam t_read1 = {cycle + t_sae + 2n}
.csparam t_split3 = {3 * cycle + t_sae}
.csparam t_read3 = {3 * cycle + t_sae + 2n}
.csparam t_stop = {3 * cycle + t_sae + 2.05n}
.control
set noaskquit
let half = supply / 2
set half = "$&half"

* both thresholds are searched together by bisection on the test currents,
* one transient a step: positive pulls BLB (split up), negative pulls BL.
* The 1 ns step is enough, because the reads' own edges set the time points
set low0 = -3e-6
set high0 = 3e-6
set low1 = -3e-6
set high1 = 3e-6
repeat 7
  let y0 = ($low0 + $high0) / 2
  let y1 = ($low1 + $high1) / 2
  let pull_a = -y0 * (y0 lt 0)
  let pull_b = y0 * (y0 gt 0)
  alterparam pull_a1 = $&pull_a
  alterparam pull_b1 = $&pull_b
  let pull_a = -y1 * (y1 lt 0)
  let pull_b = y1 * (y1 gt 0)
  alterparam pull_a3 = $&pull_a
  alterparam pull_b3 = $&pull_b
  reset
  save v(bl) v(blb) v(q)
  tran 1n $&t_stop 0 2n
  meas tran bl1 find v(bl) at=$&t_split1 > /dev/null
  meas tran blb1 find v(blb) at=$&t_split1 > /dev/null
  meas tran q1 find v(q) at=$&t_read1 > /dev/null
  meas tran bl3 find v(bl) at=$&t_split3 > /dev/null
  meas tran blb3 find v(blb) at=$&t_split3 > /dev/null
  meas tran q3 find v(q) at=$&t_read3 > /dev/null
  let split = bl1 - blb1
  if q1 gt $half
    set high0 = "$&y0"
    set split_high0 = "$&split"
  else
    set low0 = "$&y0"
    set split_low0 = "$&split"
  end
  let split = bl3 - blb3
  if q3 gt $half
    set high1 = "$&y1"
    set split_high1 = "$&split"
  else
    set low1 = "$&y1"
    set split_low1 = "$&split"
  end
  destroy all
end

* thresholds after a read of 0 and of 1; history_mv is positive when the
* amplifier favours its previous output
if $?split_high0 and $?split_low0 and $?split_high1 and $?split_low1
  let after_zero = ($split_low0 + $split_high0) / 2
  let after_one = ($split_low1 + $split_high1) / 2
  let offset_mv = 1000 * (after_zero + after_one) / 2
  let history_mv = 1000 * (after_zero - after_one) / 2
  echo "offset_mv = $&offset_mv"
  echo "history_mv = $&history_mv"
else
  echo "a threshold search did not bracket its threshold within 3 uA"
end
rusage all
.endc
.end
