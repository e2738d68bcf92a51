Row template
============

Every slipflop cell is drawn on one row template, so cells abut in rows like standard cells and the placer can flip every other row. The numbers below are those of ``slipflop/template.py``, which every generator reads. The row was first fixed at 40 tracks when sf_buf_1 was drawn and grew to 49 tracks when the central cells were redrawn on two HBT rows.

Site and rails
--------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - site
     - ``sf_site``, 0.48 um wide, 20.58 um high (49 Metal1 tracks of 0.42 um), symmetry Y
   * - cell width
     - a whole number of 0.48 um columns (sf_buf_1 is 28 columns, 13.44 um)
   * - VCC rail
     - Metal1, 1.20 um wide, centred on the top edge (y = 20.58 um)
   * - VEE rail
     - Metal1, 1.20 um wide, centred on the bottom edge (y = 0)
   * - substrate tap
     - one ptap1, 0.60 um high, in the inner half of the VEE rail (y = 0 to 0.60 um) from x = 0.12 um to the width less 0.12 um, with pSD drawn from y = -0.03 um across the whole width so that abutted and flipped taps merge
   * - VBIAS rail
     - Metal3, 0.42 um wide, centred 2.10 um above the bottom edge
   * - VCAS rail
     - Metal3, 0.42 um wide, centred 2.94 um above the bottom edge
   * - straps
     - cells draw no Metal4, so a VCC or VEE strap can land on any column; the block and sf_lfsr4 place them at most 21 um apart (see Strap pitch)

The power rails and both Metal3 rails run the whole width of every cell, so they join by abutment. Rows alternate R0 and MX, and because the rails are centred on the cell edges, a flipped row shares its VCC or VEE rail with its neighbour. The Metal3 rails are not symmetric about the row centre, so in a flipped row they sit 2.10 um and 2.94 um below the top edge. The block flow joins the rails of adjacent rows with Metal4 straps.

Pins
----

Signal pins are vertical Metal2 segments centred on the 0.48 um column lines inside the cell (x = 0.48 k). A true pin and its complement sit on adjacent columns (A at 6.24 um and A_N at 6.72 um in sf_buf_1). CMOS-level pins (EN, EN_N and later the selects) are on their own adjacent pair, with at least one free column between them and any CML pin. Every pin has its shape on the metal's pin layer and its label on the metal's text layer, as the kit's own cells have.

.. list-table::
   :header-rows: 1

   * - cell
     - CML pins (column)
     - CMOS-level pins (column)
   * - sf_buf_1
     - A 13, A_N 14 (level-1 bases), Z_N 14, Z 15 (load drops)
     - EN_N 20, EN 21
   * - sf_lat_1
     - D 13, D_N 14 (level-1 bases), CLK 25, CLK_N 26 (follower bases), Q_N 37, Q 38 (load drops)
     - EN_N 41, EN 42
   * - sf_dff_1
     - D 37, D_N 38 (level-1 bases), CLK 49, CLK_N 50 (follower bases), Q_N 73, Q 74 (load drops)
     - EN_N 87, EN 88
   * - sf_sdff_1
     - SI 13, SI_N 14, D 61, D_N 62 (level-1 bases), CLK 73, CLK_N 74 (follower bases), Q_N 98, Q 99 (load drops)
     - EN_N 108, EN 109, SE_N 111, SE 112

Two HBT rows
------------

The logic cells stack their npn13G2 in two rows by tree level. The clock pairs and the clock followers stand in the level-2 row, the data and hold pairs in the level-1 row above it, each level-1 pair over the clock transistor whose collector feeds its emitters. Below the rows lies a band of sg13_lv_nmos with the tail stacks (mirror and cascode), the follower sinks and the enable switches, and under the VCC rail lie the rppd loads, over the pairs they serve.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - NMOS band
     - y = 0.95 to 3.92 um: tail stacks, follower sinks, enable switches and the VG route
   * - level-2 HBT row
     - emitters at y = 7.25 um, ring pSD from 3.92 to 11.03 um
   * - level-1 HBT row
     - emitters at y = 13.46 um, ring pSD from 10.13 to 17.24 um
   * - slot pitch in a row
     - 5.80 um, so neighbouring rings share one bar
   * - middle tap
     - ptap1, 0.50 um high, on the ring bar the two rows share (y = 10.33 to 10.83 um), across every level-1 ring
   * - loads
     - rppd body from 2.78 um to 0.78 um below the top edge (y = 17.80 to 19.80 um)
   * - base and collector access
     - Metal2 columns 1.44 um (base) and 1.92 um (collector) to either side of an emitter

Two npn13G2 share a ring when their rings coincide on one bar. The PCell's ring Activ is 6.30 um wide and 6.71 um high with 0.50 um bars, so the shared pitch is 5.80 um across a row and 6.21 um between the rows, and every transistor keeps the whole ring its PCell draws. The kit's deck has no rule that fixes this pitch, so the template fixes 5.80 um and 6.21 um and you should not go below them. The height is set by the level-1 row and the loads. The rppd poly starts 3.21 um below the top edge, so it clears the top bar of the level-1 rings (Activ up to 17.04 um) by 0.33 um. At 48 tracks the loads' contact bars landed on the ring Activ and the kit's deck failed the cell (CntB.c, CntB.j and npnG2.d1).

The middle tap contacts every level-1 ring, and since the bar is shared it contacts the level-2 rings below as well. The level-2 rings also have contacts along their bottom bars, one run for rings that share bars. Both Metal1 strips run the whole cell width and are tied to the VEE rail by Metal1 0.40 um in from each side edge. Metal1 never crosses the middle strip, so everything that rises from one row to the other does it on Metal2. Every HBT lies within 10 um of a ptap1, measured from the emitter centre to the nearest edge of ptap1 Activ: 3.08 um for the level-2 row and 2.63 um for the level-1 row, both to the middle tap. Without the middle tap the level-1 emitters would be 12.86 um from the row tap.

Ring pSD stays at least 0.32 um from the side edges, so the rings of two abutted cells are at least 0.64 um apart (pSD.b is 0.31 um). The loads' pSD and EXTBlock stop 0.17 um below the top edge, so across a shared VCC rail they are 0.34 um apart.

Placement
~~~~~~~~~

Slot k of a row is centred at x = x0 + 5.80 k um. sf_dff_1 uses eight slots (x0 = 3.70 um). The master is drawn as the mirror image of the slave, so that the two data pairs meet in the middle and the followers sit between the two clock pairs::

    slot       0      1       2      3      4      5       6      7
    level 1    QMH    QMH_N   QMD    QMD_N  QSD    QSD_N   QSH    QSH_N
    level 2    .      QMC_N   QMC    QF     QF_N   QSC     QSC_N  .
    NMOS band  .      master tail    sink   sink   slave tail     EN, EN_N
    loads             RM_N, RM                     RQ_N, RQ

QMC_N and QSC take CLKS, QMC and QSC_N take CLKS_N. The master tail stack starts at x = 8.50 um and the slave tail stack at 31.70 um, each follower sink 1.2 um left of its follower's emitter, and the enable switches at 41.0 um. The two empty level-2 slots hold no device.

sf_lat_1 uses four slots (x0 = 3.78 um), with the followers between the two transistors of its clock pair::

    slot       0      1      2      3
    level 1    QD     QD_N   QH     QH_N
    level 2    QC     QF     QF_N   QC_N
    NMOS band  tail   sink   sink   EN, EN_N
    loads                    RQ_N, RQ

sf_sdff_1 uses ten slots (x0 = 3.70 um). Its slave, followers and slave tail are those of sf_dff_1 moved two slots to the right. The master's split tree puts the scan pair, the shared hold pair and the data pair side by side in the level-1 row, and the two halves' clock pairs under them, so that each half's clock transistor on CLKS_N feeds its own data pair and both transistors on CLKS feed the hold pair::

    slot       0      1       2       3      4      5       6      7      8      9
    level 1    QMS    QMS_N   QMH     QMH_N  QMD    QMD_N   QSD    QSD_N  QSH    QSH_N
    level 2    QMCS   QMCS_N  QMCD_N  QMCD   .      QF      QF_N   QSC    QSC_N  .
    NMOS band  scan tail      data tail             sink    sink   slave tail    EN, EN_N
    loads                     RM_N, RM                                   RQ_N, RQ

QMCS_N and QMCD_N take CLKS and join the hold pair's emitters on Metal3 at the level-1 height. Each half's tail stack has its select switch (16 um, eight fingers, l = 0.13 um) between the mirror and the cascode, on a second Metal2 bar 0.5 um above the first. The scan tail starts at x = 0.90 um, the data tail at 13.20 um and the slave tail at 43.10 um. The select gates are contacted at the middle of their switches and run on Metal3 tracks 9 (SE) and 11 (SE_N) to their pins beside EN.

The tail stack of sf_lat_1 starts at x = 1.07 um and the enable switches at 18.71 um. sf_buf_1 places its pair Q1, Q2 in the level-1 row (x = 3.82 and 9.62 um), its loads over the pair, and its tail stack and enable switches in the NMOS band. Its level-2 row stays empty, and its tail node runs down on Metal2. The collectors of both followers join on Metal1 and reach the VCC rail through one Metal2 riser between them (x = 12.48 um in sf_lat_1, 24.48 um in sf_dff_1, 35.52 um in sf_sdff_1).

sf_bias keeps its single row. Its four HBTs stand in the level-2 row with rings of their own, each tied to VEE along its bottom bar, its resistor row keeps its offset below VCC, and its channel tracks stay at 11.34 to 12.60 um. Its width is set by the 32 rppd units, and the added height is left empty.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - area
     - on 40 tracks, one HBT row
   * - sf_buf_1
     - 28 columns (13.44 um)
     - 276.6 um2
     - 30 columns, 241.9 um2
   * - sf_lat_1
     - 52 columns (24.96 um)
     - 513.7 um2
     - 113 columns, 911.2 um2
   * - sf_dff_1
     - 100 columns (48.00 um)
     - 987.8 um2
     - 197 columns, 1588.6 um2
   * - sf_sdff_1
     - 125 columns (60.00 um)
     - 1234.8 um2
     - not drawn on one row
   * - sf_bias
     - 96 columns (46.08 um)
     - 948.3 um2
     - 96 columns, 774.1 um2

Routing
~~~~~~~

Horizontal wiring is on Metal3, vertical wiring on Metal2 at the access columns. Metal3 track k lies at y = 0.42 k um in an R0 cell. The emitters of a level-1 pair and the collector of its clock transistor join on Metal3 at the level-1 emitter height, and the emitters of a clock pair in sf_dff_1 at the level-2 emitter height. Emitters run straight down on Metal2 to their stacks. Metal1 carries only the device strips, the short access stubs, the ring ties, the follower collectors and the VG route.

.. list-table::
   :header-rows: 1

   * - y
     - sf_dff_1
     - sf_lat_1
   * - track 11 (4.62 um)
     -
     - TAIL, from QC to QC_N
   * - track 13 (5.46 um)
     - CLKS
     - CLKS, and CLKS_N on a separate span
   * - 7.25 um
     - MTAIL, STAIL (clock-pair emitters)
     -
   * - track 21 (8.82 um)
     - CLKS_N
     -
   * - track 27 (11.34 um)
     - M
     -
   * - 13.46 um
     - MHOLD, MDATA, SDATA, SHOLD
     - DATA, HOLD
   * - track 36 (15.12 um)
     - Q
     - Q
   * - track 37 (15.54 um)
     - M_N
     -
   * - track 39 (16.38 um)
     - Q_N
     - Q_N

A true net and its complement never take adjacent tracks. CLKS and CLKS_N of sf_dff_1 run on either side of the level-2 emitters (8 tracks apart), M and M_N on either side of the level-1 emitters (10 tracks), and Q and Q_N 3 tracks apart. In sf_lat_1 CLKS and CLKS_N share track 13 on spans 5.5 um apart. The one exception is the pin rule, which keeps a true pin next to its complement, so the drops of RQ and RQ_N run side by side for 1.2 um.

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The table gives the capacitance of each net in signoff's extraction (``make extract``, build/extracted/sf_dff_1.spice) of the cells on two rows and of the same cells on one row (the extraction of commit 970709f). Because a pair swings apart, the coupling to the complement counts twice in the load a net sees. The estimate is that of the floorplan before it was drawn, after the review's findings F1 to F3 (``design_review.rst``).

.. list-table:: Extracted wiring of sf_dff_1 (fF)
   :header-rows: 1

   * - net
     - two rows, total
     - two rows, to complement
     - estimate, total
     - one row, total
     - one row, to complement
   * - CLKS
     - 4.20
     - 0.37
     - 4.9
     - 19.28
     - 13.16
   * - CLKS_N
     - 5.15
     - 0.37
     - 5.3
     - 18.42
     - 13.16
   * - M
     - 5.06
     - 1.24
     - 7.2
     - 13.83
     - 8.81
   * - M_N
     - 5.71
     - 1.24
     - 7.2
     - 13.80
     - 8.81
   * - Q
     - 3.25
     - 1.16
     - 4.6
     - 10.80
     - 7.42
   * - Q_N
     - 4.61
     - 1.16
     - 5.7
     - 12.01
     - 7.42

In sf_lat_1 the clock nets have 2.89 fF each (0.05 fF to the complement), against 8.61 and 8.12 fF on one row, and Q and Q_N 3.48 and 4.00 fF (1.02 fF to the complement), against 10.57 and 10.90 fF. The estimate had the clock pair's coupling at 0.18 fF, where the extraction finds 0.37 fF, and carried over 1.6 fF of coupling from the one-row drops and stubs for M and Q, where the extraction finds 1.2 fF in all.

Strap pitch
~~~~~~~~~~~

The compact cells draw more current per micrometre of row, and the rails keep their width, so the strap pitch shrinks. The densest cell is sf_buf_1, with a tree current of up to 0.60 mA (the tail_max row) in 13.44 um, or 44.6 uA per um of row. Two flipped rows share each rail, so a rail between straps P apart carries up to 44.6 uA/um times P at a strap. At the Metal1 limit of 0.8 mA per um of width at 125 C (0.96 mA for the 1.20 um rail), P must be at most 21.5 um, so the block places straps at most 21 um apart. sf_lat_1 alone would allow 22.2 um and sf_dff_1 27.4 um.

Changes from the plan
---------------------

The plan's values stand, with four changes that the layout needed.

- The row tap sits in the rail's inner half only. A tap centred on the cell edge, as first drawn, overlaps the tap of the flipped row below, and where two different cells meet there the two contact patterns fall out of step and merge into contact bars (rules Cnt.b and CntB). With the tap in the inner half, the two rows' Activ meets at the edge but their contacts stay 0.44 um apart.
- The pSD of the row tap runs the whole cell width, because two abutted taps that each stop 0.03 um outside their Activ would leave a pSD gap narrower than the 0.31 um rule.
- The row is 49 tracks high, not 40, to hold two HBT rows. On one row the wiring of the clock, M and Q nets of sf_dff_1 was more than half of their capacitance and more than doubled its clock-to-Q.
- The strap pitch is at most 21 um, not 30 um, for the current density of a row of sf_buf_1.
