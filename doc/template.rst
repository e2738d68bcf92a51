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
