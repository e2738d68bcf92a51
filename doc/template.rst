Row template
============

Every slipflop cell is drawn on one row template, so cells abut in rows like standard cells and the placer can flip every other row. The numbers below are those of ``slipflop/template.py``, which every generator reads, and were fixed when sf_buf_1 was drawn.

Site and rails
--------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - site
     - ``sf_site``, 0.48 um wide, 16.80 um high (40 Metal1 tracks of 0.42 um), symmetry Y
   * - cell width
     - a whole number of 0.48 um columns (sf_buf_1 is 30 columns, 14.40 um)
   * - VCC rail
     - Metal1, 1.20 um wide, centred on the top edge (y = 16.80 um)
   * - VEE rail
     - Metal1, 1.20 um wide, centred on the bottom edge (y = 0)
   * - substrate tap
     - one ptap1, 0.60 um high, in the inner half of the VEE rail (y = 0 to 0.60 um) from x = 0.12 um to the width less 0.12 um, with pSD drawn from y = -0.03 um across the whole width so that abutted and flipped taps merge
   * - VBIAS rail
     - Metal3, 0.42 um wide, centred 2.10 um above the bottom edge
   * - VCAS rail
     - Metal3, 0.42 um wide, centred 2.94 um above the bottom edge
   * - straps
     - cells draw no Metal4, so a VCC or VEE strap can land on any column; the block and sf_lfsr4 place them at most 30 um apart

The power rails and both Metal3 rails run the whole width of every cell, so they join by abutment. Rows alternate R0 and MX, and because the rails are centred on the cell edges, a flipped row shares its VCC or VEE rail with its neighbour. The Metal3 rails are not symmetric about the row centre, so in a flipped row they sit 2.10 um and 2.94 um below the top edge. The block flow joins the rails of adjacent rows with Metal4 straps.

Pins
----

Signal pins are vertical Metal2 segments centred on the 0.48 um column lines inside the cell (x = 0.48 k). A true pin and its complement sit on adjacent columns (A at 6.72 um and A_N at 7.20 um in sf_buf_1). CMOS-level pins (EN, EN_N and later the selects) are on their own adjacent pair, with at least one free column between them and any CML pin. Every pin has its shape on the metal's pin layer and its label on the metal's text layer, as the kit's own cells have.

Substrate and devices
---------------------

The substrate is VEE. Besides the row tap, each npn13G2 has the substrate ring that its PCell draws. The generator contacts every ring along its bottom side, joins the contacts of all rings in one Metal1 strip, and ties the strip to the VEE rail with Metal1 at the cell's two outer edges. Rings of neighbouring transistors in one cell touch at their pSD edges, which the kit's rules allow. No HBT is more than 10 um from a ptap1.

Inside a cell the tail stacks (mirror and cascode) and the enable switches lie in a band of sg13_lv_nmos just above the VEE rail, the HBTs in one row in the middle, and the rppd loads under the VCC rail. The mirror gates and enable switches sit below the Metal3 bias rails, which reach them with stacked vias. Metal3 also carries the wiring between transistors: the emitter joins at the height of the emitters, the follower outputs (clock tracks) below them, and the outputs on four tracks between the HBT row and the loads.

Changes from the plan
---------------------

The plan's values stand, with three changes that the layout needed.

- The row tap sits in the rail's inner half only. A tap centred on the cell edge, as first drawn, overlaps the tap of the flipped row below, and where two different cells meet there the two contact patterns fall out of step and merge into contact bars (rules Cnt.b and CntB). With the tap in the inner half, the two rows' Activ meets at the edge but their contacts stay 0.44 um apart.
- The pSD of the row tap runs the whole cell width, because two abutted taps that each stop 0.03 um outside their Activ would leave a pSD gap narrower than the 0.31 um rule.
- The 40-track height was kept, although sf_buf_1 alone would fit in about 34 tracks, to leave room in the NMOS band for the follower stacks and enable switches of the larger cells.

Compact floorplan of the central cells (proposal)
-------------------------------------------------

This section is a proposal for review, and no cell has been redrawn on it yet. It describes the floorplan on which sf_buf_1, sf_lat_1, sf_dff_1 and sf_bias are to be redrawn, so that the wiring of the clock, M and Q nets becomes a small share of their capacitance. Everything above this section describes the cells as they are drawn today.

In today's sf_dff_1 all 14 npn13G2 stand in one row, the followers sit at the far left, and each true net runs beside its complement on adjacent Metal3 tracks across most of the cell. The compact floorplan stacks the HBTs in two rows by tree level, lets neighbouring transistors share their substrate rings, puts the followers between the clock pairs, and keeps every true net well away from its complement.

The geometry below was checked on a scratch layout that holds only the devices of sf_dff_1 (14 npn13G2, the row tap, the middle tap and the four loads, without wiring). The kit's KLayout DRC deck reported no error on it, alone and as seven copies abutted side by side (R0 beside R0 and beside MY) and in flipped rows (MX and R180) sharing VCC and VEE. The kit's KLayout LVS extraction and Magic's flattened extraction each found all 14 transistors, with one substrate node. The capacitances and the clock-to-Q given below are hand estimates. Nothing in this section has been simulated.

Template
~~~~~~~~

The row keeps its column, rails, row tap and bias rails, and grows from 40 to 49 tracks. The NMOS band and the level-2 HBT row keep their heights above VEE, the level-1 row stacks on top of the level-2 row, and the loads keep their offset below VCC.

.. list-table::
   :header-rows: 1

   * - item
     - proposed
     - today
   * - site height
     - 49 Metal1 tracks of 0.42 um (20.58 um)
     - 40 tracks (16.80 um)
   * - column, rails, row tap
     - 0.48 um column, Metal1 rails 1.20 um wide centred on both edges, ptap1 in the inner half of the VEE rail
     - the same
   * - VBIAS and VCAS rails
     - Metal3, 0.42 um wide, centred 2.10 um and 2.94 um above VEE (tracks 5 and 7)
     - the same
   * - NMOS band
     - y = 0.95 to 3.92 um: tail stacks, follower sinks, enable switches and the VG route
     - the same
   * - level-2 HBT row
     - emitters at y = 7.25 um, ring pSD from 3.92 to 11.03 um
     - the only HBT row, at the same height
   * - level-1 HBT row
     - emitters at y = 13.46 um, 6.21 um above level 2, ring pSD from 10.13 to 17.24 um
     - none
   * - HBT pitch within a row
     - 5.80 um, neighbouring rings share one bar
     - 6.70 um, rings touch at their pSD edges
   * - middle tap
     - ptap1, 0.50 um high, drawn on the shared ring bar between the rows (y = 10.33 to 10.83 um) across every level-1 HBT, tied to VEE with Metal1 at both cell edges
     - none
   * - loads
     - rppd body from 2.78 um to 0.78 um below the top edge (y = 17.80 to 19.80 um)
     - the same offset from VCC
   * - Metal4
     - none in the cells, so a VCC or VEE strap can land on any column, at most 21 um apart
     - none, straps at most 30 um apart

The height is set by the level-1 row and the loads. The rppd poly starts 3.21 um below the top edge, so at 49 tracks it clears the top bar of the level-1 rings (Activ up to 17.04 um) by 0.33 um and the two implants merge. At 48 tracks the scratch layout failed the kit's deck (CntB.c, CntB.j and npnG2.d1) because the loads' contact bars landed on the ring Activ.

Two npn13G2 share a ring when their rings coincide on one bar. The PCell's ring Activ is 6.30 um wide and 6.71 um high with 0.50 um bars, so the shared pitch is 5.80 um across a row and 6.21 um between the rows. The pSD bars (0.90 um) then coincide as well, and every transistor keeps the whole ring its PCell draws. The kit's deck has no rule that fixes this pitch, and it did not flag a pitch 0.10 um tighter either, so the template fixes 5.80 um and 6.21 um and you should not go below them.

Every ring is contacted along the middle tap, whose Metal1 strip is tied to the VEE rail at both cell edges. The level-2 rings keep today's contacts along their bottom bars, on one Metal1 strip that runs to the same edge ties. Risers between the two HBT rows cross the middle strip on Metal2.

Every HBT stays within 10 um of a ptap1. The distances below run from the emitter centre to the nearest edge of ptap1 Activ. Without the middle tap the level-1 emitters would be 12.86 um from the row tap, which is the reason for the middle tap.

.. list-table::
   :header-rows: 1

   * - HBT row
     - nearest ptap1
     - distance
   * - level 2 (y = 7.25 um)
     - middle tap, lower edge at 10.33 um
     - 3.08 um (6.65 um to the row tap)
   * - level 1 (y = 13.46 um)
     - middle tap, upper edge at 10.83 um
     - 2.63 um

Ring pSD stays at least 0.32 um from the side edges, so the rings of two abutted cells are at least 0.64 um apart (pSD.b is 0.31 um). The loads' pSD and EXTBlock stop 0.17 um below the top edge as today, so across a shared VCC rail they are 0.34 um apart. Rows still flip (R0 and MX), and the bias rails stay on tracks 5 and 7 counted from VEE.

The compact cells draw more current per micrometre of row, and the rails keep their width, so the strap pitch must shrink. The densest cell is sf_buf_1, with a tree current of up to 0.60 mA (the tail_max row) in 13.44 um, or 44.6 uA per um of row. Two flipped rows share each rail, so a rail between straps P apart carries up to 44.6 uA/um times P at a strap. At the Metal1 limit of 0.8 mA per um of width at 125 C (0.96 mA for the 1.20 um rail), P must be at most 21.5 um, so the block places straps at most 21 um apart. sf_lat_1 alone would allow 22.2 um and sf_dff_1 27.4 um. Note that a row of today's sf_buf_1 already needs straps within 23 um.

Placement
~~~~~~~~~

The level-1 data and hold pairs stand in the upper row, each pair over the clock-pair transistor whose collector feeds its emitters. The clock pairs and the followers stand in the lower row. The tail stacks, follower sinks and enable switches stay in the NMOS band, each stack under the HBTs it serves. The loads of each tree sit side by side under VCC, over the tree's pairs. Slot k of a row is centred at x = x0 + 5.80 k um.

sf_dff_1 uses eight slots (x0 = 3.70 um). The master is drawn as the mirror image of the slave, so that the master's data pair and the slave's data pair meet in the middle and the followers sit between the two clock pairs::

    slot       0      1       2      3      4      5       6      7
    level 1    QMH    QMH_N   QMD    QMD_N  QSD    QSD_N   QSH    QSH_N
    level 2    .      QMC_N   QMC    QF     QF_N   QSC     QSC_N  .
    NMOS band  .      master tail    sink   sink   slave tail     EN, EN_N
    loads             RM_N, RM                     RQ_N, RQ

QMC_N (under the master hold pair) and QSC (under the slave data pair) take CLKS, QMC and QSC_N take CLKS_N. The master tail stack starts at x = 8.50 um under QMC_N and QMC, the slave tail stack at 31.70 um, each follower sink 1.2 um left of its follower's emitter, and the enable switches at 41.0 um. The two empty level-2 slots hold no device.

sf_lat_1 uses four slots (x0 = 3.78 um), with the followers between the two transistors of its clock pair::

    slot       0      1      2      3
    level 1    QD     QD_N   QH     QH_N
    level 2    QC     QF     QF_N   QC_N
    NMOS band  tail   sink   sink   EN, EN_N
    loads                    RQ_N, RQ

The tail stack starts at x = 1.07 um and the enable switches at 18.71 um. sf_buf_1 places its pair Q1, Q2 in the level-1 row (x = 3.82 and 9.62 um), its loads over the pair, and its tail stack and enable switches in the NMOS band as today. Its level-2 row stays empty, and its tail node runs down on Metal2. sf_bias keeps today's arrangement. Its four HBTs stay in the level-2 row with rings of their own, the resistor row moves up with VCC, and its channel tracks stay at 11.34 to 12.60 um. Its width is set by the 32 rppd units, and the added height is left empty.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - area
     - today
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
   * - sf_bias
     - 96 columns (46.08 um)
     - 948.3 um2
     - 96 columns, 774.1 um2

The width of each logic cell is its level-1 row, which holds 47.30 um of ring pSD in sf_dff_1, 24.10 um in sf_lat_1 and 12.50 um in sf_buf_1, plus 0.32 um at each side edge, rounded up to whole columns. sf_dff_1 meets its target of 1200 um2.

Signal pins stay vertical Metal2 segments on column lines, with a true pin and its complement on adjacent columns. The data and clock pins are drawn from the base strips of their HBTs as today, and the output pins are the Metal2 drops from the loads.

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
     - EN_N 40, EN 41
   * - sf_dff_1
     - D 37, D_N 38 (level-1 bases), CLK 49, CLK_N 50 (follower bases), Q_N 73, Q 74 (load drops)
     - EN_N 87, EN 88

Routing
~~~~~~~

Horizontal wiring is on Metal3 tracks, and track k lies at y = 0.42 k um in an R0 cell. Vertical wiring is on Metal2, at the project's access points 1.44 um (base) and 1.92 um (collector) to the side of each emitter. Emitters run straight down on Metal2 to their stacks, as today. Metal1 carries only the device strips, the short access stubs, the ring ties and the VG route.

.. list-table::
   :header-rows: 1

   * - track (y)
     - sf_dff_1
     - sf_lat_1
   * - 11 (4.62 um)
     -
     - TAIL, from QC to QC_N
   * - 13 (5.46 um)
     - CLKS
     - CLKS, and CLKS_N on a separate span
   * - 21 (8.82 um)
     - CLKS_N
     -
   * - 27 (11.34 um)
     - M
     -
   * - 32 (13.44 um)
     - emitter joins MHOLD, MDATA, SDATA, SHOLD
     - emitter joins DATA, HOLD
   * - 36 (15.12 um)
     - Q
     - Q
   * - 37 (15.54 um)
     - M_N
     -
   * - 39 (16.38 um)
     - Q_N
     - Q_N

A true net and its complement never take adjacent tracks unless a VCC or VEE track lies between them. In this floorplan no supply track is needed, because where their spans overlap they are at least three tracks apart. CLKS and CLKS_N of sf_dff_1 run on either side of the level-2 emitters (8 tracks apart), M and M_N on either side of the level-1 emitters (10 tracks), and Q and Q_N 3 tracks apart. In sf_lat_1 CLKS and CLKS_N share track 13 on spans 5.8 um apart. The one exception is the template's pin rule, which keeps a true pin next to its complement. The drops of RQ and RQ_N run side by side for 1.2 um, and the drops that form Z and Z_N in sf_buf_1 for 3.0 um.

Estimated lengths in sf_dff_1, from the slot positions and access points above:

.. list-table::
   :header-rows: 1

   * - net
     - Metal3
     - Metal2 risers
     - connects
     - today's track
   * - CLKS
     - 20.6 um
     - 1.3 um
     - QF emitter, bases of QMC_N and QSC
     - 68.7 um
   * - CLKS_N
     - 20.6 um
     - 6.2 um
     - QF_N emitter, bases of QMC and QSC_N
     - 65.9 um
   * - M
     - 20.6 um
     - 14.7 um
     - collectors of QMD_N and QMH_N, bases of QMH and QSD, RM
     - 33.3 um
   * - M_N
     - 25.9 um
     - 10.4 um
     - collectors of QMD and QMH, bases of QMH_N and QSD_N, RM_N
     - 47.7 um
   * - Q
     - 8.0 um
     - 6.3 um
     - collectors of QSD_N and QSH_N, base of QSH, RQ
     - 27.1 um
   * - Q_N
     - 14.3 um
     - 8.8 um
     - collectors of QSD and QSH, base of QSH_N, RQ_N
     - 37.2 um
   * - each emitter join
     - 5.8 um
     - 5.1 um
     - the two emitters of a level-1 pair, the collector of its clock-pair transistor
     -
   * - MTAIL, STAIL
     - none
     - 9.5 um, and 5.8 um along the stack
     - emitters of a clock pair, the cascode drains of its tail stack
     -

In sf_lat_1 CLKS and CLKS_N each take 4.7 um of track and 0.65 um of riser, Q and Q_N take the lengths of the slave's, and TAIL takes 17.4 um on track 11.

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The estimate uses the per-length figures of the kit's Magic extraction rules, which signoff's extraction applies. A Metal3 wire has 11.994 aF/um2 of area capacitance and 31.352 aF/um of fringe on each edge, and two Metal3 wires couple by 37.679 aF/um divided by (spacing - 0.045 um). The Metal2 figures are 18.180 aF/um2, 34.798 aF/um and 40.981 aF/um with an offset of -0.033 um. A 0.2 um wire alone therefore has 65 aF/um to ground on Metal3 and 73 aF/um on Metal2, and two Metal3 wires on adjacent tracks (0.22 um apart) couple by 0.215 fF/um. Each device terminal adds 0.1 fF for its access stub and vias, and each crossing by another net's Metal2 adds 0.03 fF.

You can check the model against today's extraction. It gives 13.3 fF for the clock pair's 61.7 um side by side (extracted 13.2 fF) and 5.8 fF for the rest of CLKS (extracted 6.1 fF). For M it gives 3.0 fF where the extraction has 5.0 fF, so the table multiplies the ground part of M, M_N, Q and Q_N by 1.7. The clock nets keep 2.8 fF for the follower's emitter run to its sink and the sink's own wiring (today's CLKS to VCAS and FMID), which the floorplan does not change. Because a pair swings apart, the effective load of each net counts its coupling to the complement twice.

The coupling column follows the review of this proposal (``design_review.rst``, F1 to F3). The clock tracks couple over 14.5 um at 3.16 um spacing (0.18 fF). Q and Q_N add 0.20 fF on their adjacent Metal2 drops to the 0.29 fF on Metal3. Today's M and Q couple to their complements by at least 1.2 to 1.6 fF more than their Metal3 tracks can account for, in drops, pins and device stubs that the new floorplan keeps, so 1.6 fF of it is carried over unchanged for M and for Q.

.. list-table:: Estimated wiring of sf_dff_1 (fF), with today's extracted figures
   :header-rows: 1

   * - net
     - to ground
     - to complement
     - effective
     - today, total
     - today, to complement
     - today, effective
   * - CLKS
     - 4.7
     - 0.18
     - 5.1
     - 19.3
     - 13.2
     - 32.5
   * - CLKS_N
     - 5.1
     - 0.18
     - 5.5
     - 18.4
     - 13.2
     - 31.6
   * - M
     - 5.3
     - 1.9
     - 9.1
     - 13.8
     - 8.8
     - 22.6
   * - M_N
     - 5.3
     - 1.9
     - 9.1
     - 13.8
     - 8.8
     - 22.6
   * - Q
     - 2.5
     - 2.1
     - 6.7
     - 10.8
     - 7.4
     - 18.2
   * - Q_N
     - 3.6
     - 2.1
     - 7.8
     - 12.0
     - 7.4
     - 19.4
   * - MDATA (each emitter join)
     - 1.1
     - 0
     - 1.1
     - 2.4
     - 0
     - 2.4

In sf_lat_1 the estimate is 3.4 fF for each clock net (today 8.6 and 8.1 fF, of which 4.7 fF to the complement) and the slave's figures for Q and Q_N (today 10.6 and 10.9 fF, of which 7.3 fF to the complement).

Device sizes, power and clock-to-Q
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No device size changes. The follower sinks stay at 0.2 mA, so sf_dff_1 keeps its 3.64 mW at tt against the 4 mW budget. A sink of 0.25 mA would cost 0.25 mW (3.89 mW in all), while doubling the sinks would cost 1.0 mW and break the budget.

The clock-to-Q estimate scales the wiring study of today's extracted sf_dff_1 (tt, 27 C, 2.5 V, 10 ps clock slew, 10 fF). In that study clock-to-Q was 14.2 ps on the schematic and 34.0 ps extracted (mean of rise and fall). Cutting the wiring of the clock nets to a quarter removed 10.5 ps, the Q nets 5.4 ps, the M nets nothing and the emitter nets 0.3 ps. The estimate takes each saving as linear in the share of effective wiring removed. It is a first-order estimate, not a simulation.

.. list-table::
   :header-rows: 1

   * - nets
     - effective wiring, today
     - proposed
     - share removed
     - saving
   * - CLKS, CLKS_N (mean)
     - 32.1 fF
     - 5.3 fF
     - 83 %
     - 11.7 ps
   * - Q, Q_N (mean)
     - 18.8 fF
     - 7.2 fF
     - 62 %
     - 4.4 ps
   * - emitter joins
     - 2.4 to 2.7 fF
     - 1.1 fF
     - about 50 %
     - 0.2 ps

The savings add up to 16.3 ps, so clock-to-Q becomes about 17.7 ps from the study's 34.0 ps, or about 19.8 ps from the mean of today's Liberty arcs (34.6 and 37.6 ps, characterised from rest). Both are below the 24 ps target at tt with 10 ps slew and 10 fF, and above the schematic's 14.2 ps. The clock nets' total load falls from about 45 fF to about 18 fF, so the 0.2 mA sink slews them about 2.5 times faster. The divide-by-two rate is not estimated here. The M nets, which set it, fall from 22.6 fF to about 9 fF of effective wiring.

What stays the same, and what to check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematics, device sizes, tree currents, supply and bias rails, the NMOS band and the height of the level-2 row stay as they are. Only the wiring and the placement of the HBTs and loads change, so the headroom, the swing band, the device limits and the disabled current should keep today's figures. In the sign-off run of this revision the worst were a VCE of 1.23 V (limit 1.4 V), an NMOS VDS of 1.39 V at ss, 125 C and 2.625 V (limit 1.65 V), and 0.96 uA of disabled current in sf_dff_1 at ff, 125 C and 2.625 V (limit 1 uA).

When you review this floorplan, check these cases:

- the headroom and device limits at the worst corner, with the circuit unchanged and the level-1 tree now above the level-2 tree (ss, -40 C and 2.375 V for the stack, ss, 125 C and 2.625 V for the NMOS VDS, ff for the disabled current of sf_dff_1, which is 4 % from its limit)
- abutment and flipping, from the ring and load margins above, including a level-1 row cell beside sf_bias, whose HBTs are in the level-2 row only
- the 10 um ptap1 distance of every HBT, with the middle tap present in every cell that uses the level-1 row
- ring sharing at 5.80 um within a row and 6.21 um between the rows, with the level-2 slots directly under the level-1 slots, and that each npn13G2 still extracts with its own collector, base and emitter
- the wiring capacitance of CLKS, M and Q from the lengths and per-length figures above, and that no true net runs on a track adjacent to its complement
- the strap pitch of at most 21 um that the denser rows need
