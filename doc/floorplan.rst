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

The estimate took the bitcell as 3.0 um wide and 2.2 um high, with the
column switch (MPH, MPC and MPK) at the foot of its column in a row 3.0 um
high, which gave an array of about 48 um by 38 um. The drawn array is
63.4 um wide and 29.9 um high, so the lines across it (word lines, WA and
WA_N) are a third longer than estimated and the lines along a column
shorter. The extracted word lines and assist controls carry two to three
times the estimated load, most of it to VSS and to the cells' own nets,
which the 0.2 fF per um of a line over field leaves out.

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
periphery (precharge, write driver, sense amplifier and the Q gate of the
isolation) below it in one tile a column, and the control, delay chains,
input flops, WA and WA_N drivers and ISO inverter in the corner between
them. The header segments run along the bottom edge with the VDDP
decoupling. Straps across the column periphery are as long as the drawn
array is wide, 63.4 um. The estimates that ``arbos_ctrl`` and ``arbos_iso``
carry for WEN, SAE, PRE_N and the inverted ISO are shorter than that run.
The cell benches use the drawn run where they stand in for those nets.

The column tile's height is taken as 20 um: the tile holds 18.6 um of
device width in the 3.96 um pitch, which at the bitcell's area per um of
device width takes about 80 um2.

.. list-table::
   :header-rows: 1

   * - net
     - run
     - estimate
     - where
   * - CK, CKB
     - 100 um to 22 flops and the control
     - 20 fF each
     - ``arbos_ctrl``
   * - WLEN
     - 50 um
     - 10 fF
     - ``arbos_ctrl``
   * - WEN, SAE, PRE_N
     - 63.4 um along the column periphery
     - 10 fF each, for 50 um
     - ``arbos_ctrl``
   * - SAE, PRE_N
     - 63.4 um along the column periphery
     - 12.7 fF each
     - sense-amplifier bench
   * - predecoded lines
     - 30 um along the decoder
     - 6 fF each
     - ``arbos_decoder``
   * - ISO inverted, into the 16 Q gates
     - 63.4 um along the column periphery
     - 8 fF, for 40 um
     - ``arbos_iso``
   * - sense-amplifier output, into its Q gate
     - 20 um, the column tile's height
     - 4 fF
     - sense-amplifier bench
   * - VDDP
     -
     - 50 fF of wire on top of the decoupling
     - ``arbos_periph``
   * - Q of each bit, at the bench
     -
     - 5 fF and one ``sg13g2_inv_1`` input
     - whole-macro benches
