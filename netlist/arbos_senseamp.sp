* arbos_senseamp: StrongARM sense amplifier and output latch of one column
.subckt arbos_senseamp BL BLB SAE ISO Q VDDP VSS
* tail: a 100 mV split reaches Q 0.74 ns after SAE at ss, -20 C, 0.95 V, inside 1 ns
xmt tail SAE VSS VSS sg13_lv_nmos w=1.00u l=0.13u
* input pair: 0.6 um2 each, 8.5 mV of offset sigma with mismatch on the pair alone
* (40 samples, tt); a wider pair would add to the 37 mV kickback at ss
xmil xl BL tail VSS sg13_lv_nmos w=1.50u l=0.40u
xmir xr BLB tail VSS sg13_lv_nmos w=1.50u l=0.40u
* cross-coupled NMOS: at 0.6 um by 0.2 um they gave 31 mV of the 33 mV offset
* sigma (40 samples, tt), and at 1.2 um by 0.2 um the whole was 27.3 mV at ff,
* -20 C; at this size it is 21.0 mV at tt and 22.9 mV there (200 samples)
xmnl sl sr xl VSS sg13_lv_nmos w=1.40u l=0.30u
xmnr sr sl xr VSS sg13_lv_nmos w=1.40u l=0.30u
* cross-coupled PMOS: 2.4 mV of offset sigma with mismatch on the pair alone
xmpl sl sr VDDP VDDP sg13_lv_pmos w=0.40u l=0.20u
xmpr sr sl VDDP VDDP sg13_lv_pmos w=0.40u l=0.20u
* output precharge: minimum, restores the outputs within the low phase
xmcl sl SAE VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xmcr sr SAE VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
* input-pair drains precharged too, so the pair integrates from VDDP after SAE;
* minimum, as the four resets give 2.3 mV of offset sigma (40 samples, tt)
xmxl xl SAE VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xmxr xr SAE VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u

* set and reset: equal on both outputs to keep the latch load symmetric,
* and four times the keeper NMOS so that a set wins at fs
xmsq Q sl VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u
xmsb QB sr VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u
* Q keeper: its NMOS pulls Q down on a reset and drives the isolation's Q gate
xmkqn Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xmkqp Q QB VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u
* QB keeper: minimum, overpowered by the reset PMOS
xmkbn QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmkbp QB Q VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u
* clear: twice the keeper PMOS it has to overcome
* ISO clears it, not PRE_HOLD, which rises an edge earlier on sleep entry and
* would drop the last read before ISO gates Q; ISO is on VDD, so it also holds
* the latch at 0 while VDDP returns
xmclr Q ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends arbos_senseamp
