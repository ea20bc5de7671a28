Floorplan estimate
==================

The periphery's schematics carry wire loads from this estimate. The array
is drawn (3.96 um by 1.70 um cells, 63.4 um by 29.9 um in all) and every
bench that holds the array or the bitcell simulates its extraction, so the
array's estimated loads below are no longer in any netlist. They are kept
for comparison with the extraction. The last column sums the wiring
capacitance on each net in the extracted array of the ``array_restore`` run
(``signoff run signoff/arbos_array.toml``, tt), coupling to every other net
included and device capacitance left out.
Each load is a kit ``cparasitic`` capacitor to VSS at 0.2 fF per um of wire,
which is the order of a minimum-width Metal2 line over field at 0.5 um pitch.
Junction areas and perimeters of every transistor are computed by the kit's
``sg13_lv_nmos`` and ``sg13_lv_pmos`` subcircuits from the drawn width.

Array
-----

The bitcell is estimated at 3.0 um wide and 2.2 um high. The column switch
(MPH, MPC and MPK) sits at the foot of its column in a row 3.0 um high. The
array is therefore about 48 um wide and 38 um high.

.. list-table::
   :header-rows: 1

   * - net
     - length
     - wire load
     - extracted
   * - BL, BLB of one column
     - 38.2 um
     - 7.6 fF
     - 6.9 fF
   * - VDDC of one column
     - 38.2 um
     - 7.6 fF
     - 10.5 fF
   * - WL of one row
     - 48 um
     - 9.6 fF
     - 26 fF
   * - WA, WA_N
     - 48 um
     - 9.6 fF
     - 27 fF, 25 fF

Periphery
---------

The decoder and word-line drivers are placed left of the array, the column
periphery (precharge, write driver, sense amplifier) below it, and the
control, delay chains and input flops in the corner between them. The header
segments run along the bottom edge with the VDDP decoupling.

.. list-table::
   :header-rows: 1

   * - net
     - estimate
     - where
   * - CK, CKB
     - 20 fF each, 100 um to 22 flops and the control
     - ``arbos_ctrl``
   * - WLEN, WEN, SAE, PRE_N
     - 10 fF each, 50 um along the column periphery
     - ``arbos_ctrl``
   * - predecoded lines
     - 6 fF each, 30 um along the decoder
     - ``arbos_decoder``
   * - ISO inverted, into the Q gates
     - 8 fF, 40 um
     - ``arbos_iso``
   * - VDDP
     - 50 fF of wire on top of the decoupling
     - ``arbos_periph``
   * - Q of each bit, at the bench
     - 5 fF and one ``sg13g2_inv_1`` input
     - whole-macro benches
