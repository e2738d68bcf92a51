Routed block
============

The routed block shows that the row cells place and route as drawn. It is a three-stage pipeline. sf_sdff_1 takes D, or SI while SE is high, two sf_dff_1 follow, and an sf_lat_1 that is transparent while CLK is low holds the last stage for half a cycle before an sf_buf_1 drives Q. A second sf_buf_1 buffers the clock, and one sf_bias feeds VBIAS and VCAS of every cell. The netlist is ``flow/block.v`` (module ``slipflop_block``).

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - level
     - meaning
   * - CLK, CLK_N
     - in
     - CML
     - clock pair, buffered by ``u_clkbuf``
   * - D, D_N
     - in
     - CML
     - data into the first stage
   * - SI, SI_N
     - in
     - CML
     - scan data into the first stage
   * - SE, SE_N
     - in
     - CMOS (0 and 1.2 V)
     - scan select of the first stage
   * - Q, Q_N
     - out
     - CML
     - D three cycles later, changing after the falling edge of CLK
   * - VCC, VEE
     - supply
     -
     - Metal4 straps

Every cell is always on. The flow ties EN to VCAS and EN_N to VEE by global connection, so EN, EN_N, VCC and VEE are left out of the netlist.

Building the block
------------------

``make block`` builds the block from the committed LEF and Liberty and the cells' GDS in build/gds. It runs these steps, and each writes to build/block:

.. list-table::
   :header-rows: 1

   * - step
     - tool
     - writes
   * - check that the netlist uses every logic cell and sf_bias, connects every pin, and has no two names that differ only in case
     - ``flow/netcheck.py``
     -
   * - copy the kit's technology LEF with ``USEMINSPACING OBS OFF``
     - ``flow/techlef.py``
     - tech.lef
   * - floorplan, taps, placement, fill
     - OpenROAD, ``flow/place.tcl``
     - 1_place.odb
   * - strap offsets clear of the cells
     - ``flow/bias.py offset``
     - straps.tcl
   * - VCC and VEE grid
     - OpenROAD, ``flow/grid.tcl``
     - 2_grid.odb
   * - bias rails, bias straps and enable ties
     - ``flow/bias.py draw``
     - 3_bias.odb, bias.txt
   * - global and detailed routing, extraction
     - OpenROAD, ``flow/route.tcl``
     - 6_final.odb, 6_final.def, 6_final.v, 6_final.spef
   * - stream-out with the cells' GDS
     - KLayout, ``flow/stream.py``
     - 6_final.gds
   * - timing at tt and ss
     - OpenSTA, ``flow/timing.tcl``, ``flow/timing.py``
     - timing_tt.log, timing_ss.log, timing.csv

The DEF lists every cell with its place and orientation, and bias.txt lists every shape that the flow draws for VBIAS, VCAS and the enable ties.

Floorplan and placement
~~~~~~~~~~~~~~~~~~~~~~~

The core holds three rows of sf_site, 280 columns (134.40 um) wide, R0 at the bottom and MX above it. It sits 4.80 um in from the die's sides and 5.04 um from its bottom and top, so the die is 144.00 by 71.82 um. The flow makes the rows itself, because OpenROAD's floorplan snaps the core to whole row heights from the die's corner and would leave a row's height of margin below it. Tracks lie on the cells' grid: Metal2 and Metal4 on 0.48 um columns, Metal1, Metal3 and Metal5 on 0.42 um tracks, all from the die's corner.

An sf_tap stands at each end of every row. The placer then places the seven cells, the pins go to the die's edge with each true and complement pair on adjacent slots, and sf_fill_2 and sf_fill_1 fill every gap, so the four rails run unbroken along each row.

Power grid
~~~~~~~~~~

VCC and VEE run on 1.20 um Metal1 followpins over the cells' own rails. Metal4 straps 2.40 um wide cross them every 20.16 um on each net, which keeps within the 21 um of the template guide (Strap pitch). Each crossing has two rows of five cuts on each of Via1, Via2 and Via3. The end straps of each net lie within half a pitch of the row ends, so no end of a rail carries more current than a segment between two straps.

A via stack must keep clear of the cells' Metal2 near the rails, such as the follower risers to VCC, the bias cell's ties to VEE and the enable pins. ``flow/bias.py offset`` therefore tries every column offset for the VEE straps and for the VCC straps and takes a pair whose stacks keep 0.24 um from every such shape and whose straps keep 1.20 um apart. In this block the first VEE strap is 9.12 um and the first VCC strap 4.80 um from the core's left edge. If no offset serves, the step fails and names the reason.

Bias rails and enable ties
~~~~~~~~~~~~~~~~~~~~~~~~~~

VBIAS and VCAS are pins across the whole width of every cell, and the detailed router's pin access stalls on them, so they are special nets that the flow draws. ``flow/bias.py draw`` checks that every cell has each bias pin as one Metal3 strip across its width at the same height, and draws:

- a Metal3 strip of each net across every row, gaps included, at the cells' height (centred 2.10 um and 2.94 um above the VEE edge of the row, so below the top edge in MX rows);
- a VBIAS and a VCAS strap on Metal4, 0.48 um wide and three columns apart, in every other gap between the power straps (three pairs in this block), with a Via3 on each rail of its own net;
- for every EN pin, Metal2 up to the VCAS rail and a Via2, and for every EN_N pin, Metal2 down to the VEE rail and a Via1.

Where an EN_N tie's via would fall among a VEE strap's cuts, the tie is joined through the strap's via stack and its own via is left out (one tie in this block). Before it writes anything, the step checks every drawn shape and the power grid's via pads against the cells' metal of other nets and their obstructions, with the kit's spacings (0.21 um, 0.24 um next to a shape wider than 0.39 um, 0.22 um between cuts), and fails on any shortfall.

Routing and stream-out
~~~~~~~~~~~~~~~~~~~~~~

Signals route on Metal2 to Metal5, with the detailed router on one thread. The kit's technology LEF has no ``USEMINSPACING`` line, so the router spaces an obstruction as if it had minimum width and left Metal2 0.225 um from a wide obstruction of sf_dff_1, which the kit's deck flags (M2.e). The flow therefore routes with a copy of the technology LEF in build/block that adds ``USEMINSPACING OBS OFF``. The kit's file is not changed.

``flow/stream.py`` reads the DEF in KLayout with the layer map ``flow/sg13g2.map`` and fills each cell from its own GDS. It fails if two GDS files share a cell name, if the block's own via cells share a name with a cell of the GDS files, or if a placed cell has no GDS.

Results
-------

The figures below come from ``make block`` at commit 0d899de on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - die
     - 144.00 by 71.82 um (10342 um2)
   * - core
     - 134.40 by 61.74 um, three rows
   * - cells
     - 122: sf_bias, two sf_buf_1, sf_lat_1, two sf_dff_1, sf_sdff_1, six sf_tap, 106 sf_fill_2, three sf_fill_1
   * - signal wiring
     - 994 um (461 um Metal2, 357 um Metal3, 175 um Metal4), 65 vias, no violation left by the detailed router, no antenna violation from OpenROAD's check
   * - detailed routing
     - 24 s on one thread
   * - ``make block``
     - 47 s, of which 6 s rebuild the cells' GDS

``signoff run signoff/slipflop.toml --only routed`` judges the block. On the block of this run it found every row cell used as drawn, no violation in the kit's KLayout deck, and 178 devices matched by LVS.

Timing
------

OpenSTA times the routed netlist without the taps and fill, with the committed Liberty of each corner (``lib/slipflop_tt.lib`` and ``lib/slipflop_ss.lib``) and the parasitics that OpenROAD's extraction (OpenRCX) found on the routed wires. The extraction rules are those of OpenROAD-flow-scripts for the kit, which have one corner, so the same parasitics serve tt and ss. ``flow/block.sdc`` holds the constraints:

- a 100 ps clock on CLK and a clock of the same period on CLK_N with the opposite waveform, both propagated, so that the latch fed by the complement clock is timed;
- inputs arriving 20 ps after the rising edge of CLK with a 10 ps transition, outputs required 20 ps before the next rising edge, 10 fF on each output. SE and SE_N are not timed in the block, and they must change as the guide to sf_sdff_1 in ``cells.rst`` says.

.. list-table:: Post-route timing at 100 ps (``make block``, commit 0d899de)
   :header-rows: 1

   * - corner
     - worst setup slack
     - path
     - worst hold slack
     - path
     - least period of the flop-to-flop paths
   * - tt
     - -15.08 ps
     - u_hold to Q_N
     - 16.84 ps
     - u_stage2 to u_hold
     - 31.56 ps
   * - ss
     - -25.64 ps
     - u_hold to Q_N
     - 17.80 ps
     - u_stage1 to u_stage2
     - 42.46 ps

The paths between flops and into the latch meet the clock at both corners. The output misses it. The latch opens on the falling edge of CLK, 50 ps into the cycle, so Q_N reaches its port 95.08 ps after the rising edge at tt, against the 80 ps that the output budget leaves. The complement inputs D_N and CLK_N of the latch and the flip-flops carry no arcs or checks in the Liberty, so the complement wires into them are not timed, and neither is a skew between the true and the complement wire of a pair. sf_sdff_1 has no Liberty cell yet, so ``u_stage0`` is a black box to the timer, and the paths from D, SI and SE into it and from it to ``u_stage1`` are not timed. ``flow/timing.py`` prints such cells with every run.

``flow/timing.py`` checks each cell delay of the worst setup and hold paths against its Liberty table, interpolated by the script itself at the path's input slew and total load, and fails if the two differ by more than 10 %. At tt the worst setup path reads:

.. list-table:: Cell delays of the worst setup path at tt
   :header-rows: 1

   * - stage
     - input slew
     - load
     - timer
     - Liberty table
   * - u_clkbuf, A_N to Z_N, rising
     - 10.72 ps
     - 23.58 fF
     - 10.83 ps
     - 11.40 ps
   * - u_hold, CLK to Q_N, falling
     - 23.50 ps
     - 12.87 fF
     - 19.94 ps
     - 20.05 ps
   * - u_outbuf, A_N to Z_N, falling
     - 18.92 ps
     - 19.93 fF
     - 10.03 ps
     - 10.39 ps

The timer's delays run 1 to 6 % below the table at the total load, because it drives an effective capacitance that the wire resistance shields. Together with the clock edge at 50 ps and the wire delays of the report (0.36, 1.94, 0.73 and 1.25 ps), the table's delays give Q_N at 96.12 ps, against the timer's 95.08 ps.

What is not done yet
--------------------

- The rail current of every Metal1 segment and the VEE drop are judged by a separate check, not by this flow.
- No Metal5 straps are drawn over the Metal4 straps.
- sf_efdrv_1 is not drawn, so the check that its outputs land only on block ports or a shielded receiver is not built.
- sf_tap stands only at the row ends. How far a cell may sit from a tap was not studied.
