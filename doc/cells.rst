Cells
=====

sf_buf_1
--------

sf_buf_1 is the differential buffer, Z = A. It is the one-input case of the single-level current tree: one npn13G2 pair (Nx = 1) on two rppd loads (w = 1 um, l = 2 um, about 590 ohm at 27 C), over the tail stack that every tree shares.

.. list-table::
   :header-rows: 1

   * - pin
     - level
     - use
   * - A, A_N
     - CML in (VCC, VCC - 0.30 V)
     - data, true and complement
   * - Z, Z_N
     - CML out
     - Z follows A, Z_N follows A_N
   * - EN, EN_N
     - CMOS (0 and 1.2 V)
     - EN high and EN_N low turn the tree on. With EN low and EN_N high, Z and Z_N sit at VCC, and the model gives 1 on both
   * - VBIAS, VCAS
     - bias rails
     - from sf_bias, gate load only
   * - VCC, VEE
     - supply rails
     - 2.5 V and 0 V

The tail stack, from the emitters down, is a cascode (sg13_lv_nmos w = 8 um, l = 0.13 um, 4 fingers) with its gate on VCAS, and a mirror (w = 8 um, l = 0.5 um, 4 fingers) whose gate is VBIAS through an EN pass switch or VEE through an EN_N pull-down (both w = 1 um, l = 0.5 um). Shutting the mirror off at its gate keeps the switch out of the current path, and the cascode holds the voltage of a floating off tree away from the mirror.

The cell is 28 columns (13.44 um) wide and 276.6 um2 in area. In the sign-off run of this revision (``signoff run signoff/slipflop.toml``) its logic was re-simulated on the extracted netlist at tt and ss with sf_bias as the fixture, and every output settled inside the levels (0 at or below VCC - 0.25 V, 1 at or above VCC - 0.05 V).

.. list-table:: sf_buf_1 in the sign-off run's benches (extracted, -40 to 125 C, 2.375 and 2.625 V)
   :header-rows: 1

   * - figure
     - worst
     - where
     - limit
   * - swing, VEE offset -10 to +10 mV
     - 272.8 to 340.6 mV
     - ss, 125 C, 2.375 V, +10 mV / tt, -40 C, 2.625 V, -10 mV
     - 258 to 350 mV
   * - tree current
     - 426.2 to 583.8 uA
     - the same points
     - 403 to 600 uA
   * - current with EN low
     - 0.35 uA
     - ff, 125 C, 2.625 V
     - 1 uA

The swing and tree current against temperature, from the same netlists, are in ``temperature.rst``. In the device-limit rows sf_buf_1 reaches 0.91 V VCE (ss, -40 C, 2.625 V) and 1.38 V NMOS VDS on its cascode (ss, 125 C, 2.625 V).

sf_lat_1 and sf_dff_1
---------------------

sf_lat_1 is a D latch, transparent while CLK is high. Its tree has two HBT levels on one pair of rppd loads: a data pair (bases on D and D_N) and a hold pair (bases cross-coupled to Q and Q_N) share the loads, and a clock pair below them steers the tail current to one or the other. Two emitter followers shift CLK and CLK_N down one VBE to drive the clock pair. Each follower has its own cascode and mirror sink, drawn at 0.4 of a tree's mirror so that it carries about 0.2 mA. The EN switch and EN_N pull-down act on the gates of all three mirrors.

sf_dff_1 is the master-slave flip-flop on the rising edge of CLK: a master latch that is transparent while CLK is low feeds a slave that is transparent while CLK is high. The two latches share the two clock followers, so the cell has two trees and two followers and draws about 1.46 mA (3.6 mW at 2.5 V, tt), inside the 4 mW budget.

.. list-table::
   :header-rows: 1

   * - pin
     - level
     - use
   * - D, D_N
     - CML in
     - data
   * - CLK, CLK_N
     - CML in
     - clock
   * - Q, Q_N
     - CML out
     - sf_lat_1: Q follows D while CLK is high; sf_dff_1: Q takes D at the rising edge of CLK
   * - EN, EN_N
     - as sf_buf_1
     - With EN low, the model gives 1 on Q and Q_N and loses the stored bit, so Q is x after EN rises until the latch is transparent or the flop is clocked
   * - VBIAS, VCAS, VCC, VEE
     - as sf_buf_1
     -

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - area
     - HBTs
     - trees and followers
   * - sf_lat_1
     - 52 columns (24.96 um)
     - 513.7 um2
     - 8
     - one tree, two followers
   * - sf_dff_1
     - 100 columns (48.00 um)
     - 987.8 um2
     - 14
     - two trees, two shared followers

The HBTs of a cell stand in two rows by tree level (``template.rst``, Two HBT rows). The clock pairs and the followers are in the lower row, with the followers between the clock pairs, and the data and hold pairs are in the upper row, each pair over the clock transistor that feeds it. In sf_dff_1 the master is drawn as the mirror image of the slave, so the two data pairs meet in the middle of the cell. True and complement nets run on Metal3 tracks at least three tracks apart.

In the sign-off run of this revision both cells kept every row: swing 262.8 to 336.7 mV over the VEE offsets (the least at ss, 125 C, 2.375 V and +10 mV), tree current 412.6 to 577.7 uA, largest VCE 1.23 V, largest NMOS VDS 1.39 V, and 0.61 uA (sf_lat_1) and 0.96 uA (sf_dff_1) with EN low at ff, 125 C and 2.625 V, against the 1 uA limit. The flip-flop's disabled current is the closest of these to its limit.

.. list-table:: Timing from the Liberty files (10 ps input slew, 10 fF load; setup and hold at 10 ps data and clock slew; rise / fall in ps)
   :header-rows: 1

   * - cell, corner
     - delay
     - setup
     - hold
     - input capacitance
     - power
   * - sf_buf_1, tt
     - A to Z 6.0 / 6.3
     -
     -
     - A 8.2 fF
     - 1.32 mW
   * - sf_lat_1, tt
     - D to Q 12.3 / 9.3, CLK to Q 14.2 / 17.9
     - 11.9 / 11.9
     - 2.6 / 2.7
     - D 8.4 fF, CLK 2.8 fF
     - 2.35 mW
   * - sf_dff_1, tt
     - CLK to Q 15.3 / 20.7
     - 10.8 / 10.9
     - 1.5 / 0.6
     - D 8.3 fF, CLK 2.8 fF
     - 3.64 mW
   * - sf_buf_1, ss
     - A to Z 7.4 / 7.6
     -
     -
     - A 9.1 fF
     - 1.05 mW
   * - sf_lat_1, ss
     - D to Q 14.7 / 11.0, CLK to Q 18.2 / 24.3
     - 12.3 / 12.3
     - 4.7 / 4.8
     - D 9.2 fF, CLK 3.0 fF
     - 1.86 mW
   * - sf_dff_1, ss
     - CLK to Q 19.7 / 28.2
     - 14.4 / 14.8
     - 5.4 / 4.9
     - D 9.2 fF, CLK 3.1 fF
     - 2.88 mW

All of a CML cell's power is static, so the power column is the Liberty leakage of the enabled cell, with sf_bias on a supply of its own. The clock arcs were characterised from rest, which is their slowest case. A running clock shortens clock-to-Q below the tables, because the HBTs' self-heating settles over a few nanoseconds, and the shortening exceeds the Liberty's 5 % tolerance at a 2 ns clock period and at the block's 10 GHz clock. A hold analysis on an active block must allow for it.

The divide-by-two toggle rate of sf_dff_1, with Q_N fed back to D and a second flip-flop as its load, is in ``toggle.rst``. On the extracted netlist it is 17.2 GHz at tt and 6.1 GHz at ss, both limited by the 258 mV swing bound, and the logic keeps toggling with a smaller swing up to 38.9 GHz and 27.5 GHz.

Before and after the compact floorplan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

sf_dff_1 was first drawn with all 14 HBTs in one row, on a row of 40 tracks, and was redrawn on two HBT rows at 49 tracks (``template.rst``, Two HBT rows). The circuit and every device size stayed the same. The table compares the two layouts. The one-row figures are those of commit 970709f, the two-row figures those of this revision. The wiring capacitances come from signoff's extraction (``make extract``, the total capacitance of each net in build/extracted/sf_dff_1.spice, five largest signal nets of the one-row cell). Clock-to-Q, setup and hold come from the Liberty files (``make lib``) at 10 ps slew and 10 fF, the toggle rates from ``make toggle-commit`` and the speed rows from ``signoff run signoff/slipflop.toml``.

.. list-table:: sf_dff_1 on one HBT row and on two
   :header-rows: 1

   * - figure
     - one row
     - two rows
     - run
   * - area
     - 1588.6 um2 (197 columns)
     - 987.8 um2 (100 columns)
     - LEF
   * - CLKS, CLKS_N
     - 19.28, 18.42 fF (13.16 fF between them)
     - 4.20, 5.15 fF (0.37 fF)
     - make extract
   * - M, M_N
     - 13.83, 13.80 fF (8.81 fF)
     - 5.06, 5.71 fF (1.24 fF)
     - make extract
   * - Q_N
     - 12.01 fF
     - 4.61 fF
     - make extract
   * - clock-to-Q at tt, rise / fall (Q)
     - 34.6 / 37.6 ps
     - 15.3 / 20.7 ps
     - make lib
   * - clock-to-Q at tt, the worse of Q and Q_N
     - 38.14 ps
     - 21.10 ps (target at most 24 ps)
     - signoff, clock_to_q_sf_dff_1
   * - setup at tt, rise / fall
     - 4.3 / 4.7 ps
     - 10.8 / 10.9 ps
     - make lib
   * - hold at tt, rise / fall
     - 5.8 / 5.5 ps
     - 1.5 / 0.6 ps
     - make lib
   * - clock-to-Q at ss, rise / fall
     - 43.8 / 47.7 ps
     - 19.7 / 28.2 ps
     - make lib
   * - setup and hold at ss
     - 6.6 / 7.2 and 13.5 / 13.2 ps
     - 14.4 / 14.8 and 5.4 / 4.9 ps
     - make lib
   * - divide-by-two, any clean swing, tt
     - 25.63 GHz
     - 38.92 GHz (37.82 GHz in the sign-off bench, target at least 30 GHz)
     - make toggle-commit, signoff divide_sf_dff_1
   * - divide-by-two, full swing, tt and ss
     - 10.79 and 4.23 GHz
     - 17.22 and 6.08 GHz
     - make toggle-commit
   * - power at tt, enabled cell
     - 3.64 mW
     - 3.64 mW
     - make lib (leakage)
   * - power, worst VEE offset
     - 3.79 mW
     - 3.79 mW
     - signoff, flop_power

The clock nets lost three quarters of their capacitance and their coupling to each other almost entirely, so the followers' 0.2 mA sinks were kept and the power did not change. Clock-to-Q fell by 45 %. Setup grew by about 6 ps and hold fell by about 5 ps at tt, because the clock now reaches the clock pairs sooner while the data path changed little. The sum of setup and clock-to-Q, which sets the shortest cycle of a pipeline, fell from 42.3 to 31.6 ps at tt.

sf_sdff_1
---------

sf_sdff_1 is the scan flip-flop: Q takes SI at the rising edge of CLK while SE is high, and D while SE is low. It is sf_dff_1 with the master's lower tree split in two halves. Each half has its own clock pair and its own tail stack, and the two halves share the master's hold pair and loads. The scan half carries the SI pair, the data half the D pair. A select switch between the cascode and the mirror of each tail turns one half on, so the master holds a 2:1 multiplexer without a third level of HBTs. SE drives the scan half's switch and SE_N the data half's. The slave, the clock followers and the enable switches are those of sf_dff_1.

The select switch (16 um, l = 0.13 um) is twice as wide as the cascode, because its drop is taken from the stack's headroom. The switches sit in the current path rather than at the mirror gates. An NMOS pass gate driven at 1.2 V passes VBIAS (about 0.76 V) only weakly, so a mirror gate switched through one recharges over nanoseconds, and in schematic runs made while the cell was designed the flip-flop's swing was still short of its full value 1.7 ns after such a select change.

.. list-table::
   :header-rows: 1

   * - pin
     - level
     - use
   * - D, D_N
     - CML in
     - functional data, stored while SE is low
   * - SI, SI_N
     - CML in
     - scan data, stored while SE is high
   * - SE, SE_N
     - CMOS in, 0 and 1.2 V
     - select, true and complement; must be stable while CLK is high
   * - CLK, CLK_N
     - CML in
     - clock, rising edge
   * - Q, Q_N
     - CML out
     - Q takes the selected input at the rising edge of CLK
   * - EN, EN_N, VBIAS, VCAS, VCC, VEE
     - as sf_buf_1
     -

SE and SE_N are the gates of the two select switches, so they draw no static current and load a driver with gate capacitance only. Drive them as a true and complement pair between 0 and 1.2 V (sf_cmos2cml makes such a pair from one CMOS signal, once it is drawn), never with CML levels, and never above 1.65 V. Both must not be high together for long, nor both low. A change is allowed only while CLK is low, and it must also come a select setup before the rising edge of CLK, which is longer than the 50 ps low phase of a 10 GHz clock. While CLK is high the master holds its bit through the shared hold pair, whose current comes from whichever half is on. If SE and SE_N change then, the current passes from one half to the other, and a skew between the two edges either starves the hold pair (SE_N falling before SE rises) or doubles its current (the opposite order), as the design review's finding R4 describes. Once sf_sdff_1 is characterised, its Liberty will therefore give SE and SE_N a setup to the rising edge and a hold to the falling edge of CLK, and a timing tool will hold a scan-enable path to both.

.. list-table:: Function at the rising edge of CLK
   :header-rows: 1

   * - SE
     - D
     - SI
     - Q after the edge
   * - 0
     - 0
     - x
     - 0
   * - 0
     - 1
     - x
     - 1
   * - 1
     - x
     - 0
     - 0
   * - 1
     - x
     - 1
     - 1

sf_sdff_1 is 125 columns (60.00 um) wide and 1234.8 um2 in area, 25 % more than sf_dff_1, for the second data pair, the second clock pair and the second tail stack (``template.rst``, Placement). It passes signoff's drc, lvs, pex, lef, abutment and original checks, and its own benches and specification rows run in signoff's spec check.

The scan flop has no Liberty file and no Verilog model yet, so its timing at tt and ss is not given here. Its characterisation takes 25 to 35 s for each run of a clock arc, against about 6 s for sf_dff_1, and with the select and the second data input as side states it needs 804 runs and 80 setup and hold searches over the three corners, about 100 minutes on three workers. That does not fit the project's 60-minute CI, so ``make lib`` leaves sf_sdff_1 out until the characteriser takes the slowest side state once and cuts its pin-energy and capacitance runs (``plan:lib:sf_sdff_1`` in signoff/pending). Until then a timing tool sees no sf_sdff_1, and the routed block times around it.

sf_bias
-------

sf_bias makes VBIAS and VCAS for every mirror and cascode in a block. It is one cell per block, 96 columns (46.08 um) wide and 948.3 um2 in area, and it draws about 1.2 mA.

The current is set by a replica loop. A replica tree (three rppd units in series as its load, an npn13G2, and a cascode and mirror exactly like those of the cells) is compared with a tap of a 19-unit rppd divider of VCC. An npn13G2 error pair steers current into a diode-connected npn13G2 and a diode-connected NMOS (one eighth of a mirror), whose gate is VBIAS. The loop settles when the replica load drops 7/19 of VCC, so one cell load of one unit drops 7/57 of VCC (307 mV at 2.5 V). The swing is a fixed fraction of VCC and does not depend on the sheet resistance of rppd or on temperature to first order. VCAS is the divider tap 10 units below VCC (9/19 of VCC, 1.18 V at 2.5 V).

The first version compared the replica with 6/17 of VCC (a cell swing of 2/17 of VCC). The latch and flip-flop, whose tail mirrors sit lower in their stack, then came within 2 mV of the band's lower bound at ss, 125 C and 2.375 V, so the ratio was raised to put the swing nearer the middle of the band.

The circuit has no state without current, because the path that feeds the VBIAS diode conducts from VCC alone and the error pair can only take current away from it. This path is its start-up circuit. An NMOS gate capacitor (w = 24 um, l = 3.5 um, 4 fingers) on VBIAS sets the loop's dominant pole. In schematic simulations the phase margin was above 60 degrees with 1 to 40 mirror gates on VBIAS at tt, ss and ff.

These are the figures that the sf_bias bench printed on the extracted netlist in the sign-off run of this revision. The reference tree is one rppd load over a cascode and a mirror of the cells' sizes.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - VCC
     - VBIAS
     - VCAS
     - tree current
     - swing
   * - tt
     - -40 C
     - 2.375 / 2.625 V
     - 0.723 / 0.739 V
     - 1.125 / 1.243 V
     - 504 / 560 uA
     - 293.9 / 326.9 mV
   * - tt
     - 27 C
     - 2.375 / 2.625 V
     - 0.751 / 0.769 V
     - 1.125 / 1.243 V
     - 502 / 559 uA
     - 293.0 / 326.3 mV
   * - tt
     - 125 C
     - 2.375 / 2.625 V
     - 0.809 / 0.830 V
     - 1.125 / 1.243 V
     - 494 / 552 uA
     - 290.2 / 324.4 mV
   * - ss
     - -40 C
     - 2.375 / 2.625 V
     - 0.767 / 0.782 V
     - 1.125 / 1.243 V
     - 460 / 513 uA
     - 291.7 / 325.1 mV
   * - ss
     - 27 C
     - 2.375 / 2.625 V
     - 0.793 / 0.810 V
     - 1.125 / 1.243 V
     - 458 / 511 uA
     - 290.7 / 324.4 mV
   * - ss
     - 125 C
     - 2.375 / 2.625 V
     - 0.848 / 0.868 V
     - 1.124 / 1.242 V
     - 449 / 504 uA
     - 287.2 / 322.4 mV

The swing spans 287 to 327 mV, inside the 258 to 350 mV band that the headroom study sets, and most of its spread is the 5 % supply tolerance. Mismatch has not been simulated.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - use
   * - VBIAS
     - output
     - 0.72 to 0.87 V, rising with temperature (table above)
     - mirror gate voltage of every tree and follower, passed to the mirror gates by each cell's EN switch; gate load only
   * - VCAS
     - output
     - 9/19 of VCC (1.12 to 1.24 V)
     - cascode gate voltage of every tree and follower; gate load only
   * - VCC
     - supply
     - 2.5 V (2.375 to 2.625 V)
     - feeds the divider, the replica tree and the loop, about 1.2 mA
   * - VEE
     - supply
     - 0 V
     - return and substrate, on the same grid as the cells' VEE

Connect VEE to the block's VEE grid and not through a long rail of its own, because a VEE difference between sf_bias and a cell moves that cell's tail current by about half a percent per millivolt.

Hooking up a block
~~~~~~~~~~~~~~~~~~

You place one sf_bias in a block and tie its VBIAS and VCAS to the VBIAS and VCAS pins of every cell. The figures below come from the hook-up bench, ``make hookup`` (``python -m characterize.hookup``), run on 2026-12-21 on the extracted netlists of this revision. It hangs copies of sf_dff_1 on one extracted sf_bias at tt (2.5 V, 27 C) and ss (2.375 V, 125 C) and writes every figure to ``hookup.csv``. Every flip-flop in these runs holds D = 1 with CLK high, and the supplies and inputs are ideal, so the runs contain no rail resistance or wiring between the cells.

**Fan-out.** VBIAS and VCAS carry gate load only, so at DC the number of cells does not move them. With 1, 8 and 32 enabled sf_dff_1 on one sf_bias, VBIAS and VCAS moved by less than 0.05 mV and a cell's tree current by less than 0.02 % between 1 and 32 cells at either corner. The tree current was 517.9 uA at tt and 426.4 uA at ss, and the swing 301.9 mV and 271.7 mV. No more than 32 flip-flops (64 trees and 64 followers) were tried. The limit on a block is set by how many cells you wake at once, below, and not by its size.

**Rails across flipped rows.** The Metal3 rails join by abutment, so sf_bias feeds its own row directly. In every cell VBIAS is centred 2.10 um and VCAS 2.94 um above the cell's VEE edge. Rows alternate R0 and MX, so two rows that share a VEE rail have their bias rails mirrored about it. The two VBIAS rails then lie 4.20 um apart and the two VCAS rails 5.88 um apart, with VCAS outermost on both sides. You join the rows with Metal4 straps, one for VBIAS and one for VCAS, each with a via only where it crosses its own rail. Cells draw no Metal4, so a bias strap can use any column that the VCC and VEE straps leave free. The straps carry no DC current, only the charge of each wake and each disable.

**Waking cells.** A disabled cell holds its mirror gates at VEE and its emitter nodes high. When you wake it, its EN switch draws charge from VBIAS into the mirror gates, and the falling sources of its cascodes pull VCAS down through their gate capacitance. Both are high-impedance nodes, VCAS being a divider tap, so every running cell sees its tail current and swing drop until sf_bias recovers. The table gives the dip for groups of cells woken together (EN and EN_N switched at the same time with 100 ps edges) while four other cells run. The wake-up time runs from the EN edge until both trees of a woken cell are within 2 % of their final current. The least swing is that of a running cell, against the 258 mV floor of the swing band.

.. list-table:: Cells woken at once, four running (``make hookup``, 2026-12-21)
   :header-rows: 1

   * - corner
     - woken
     - VBIAS dip
     - VCAS dip
     - least swing of a running cell
     - wake-up time
   * - tt
     - 1
     - 14.9 mV
     - 51.6 mV
     - 287.0 mV
     - 9.2 ns
   * - tt
     - 2
     - 36.8 mV
     - 93.1 mV
     - 273.0 mV
     - 9.2 ns
   * - tt
     - 4
     - 92.8 mV
     - 155.3 mV
     - 246.2 mV (out of band)
     - 9.7 ns
   * - tt
     - 8
     - 193.7 mV
     - 228.2 mV
     - 168.6 mV (out of band)
     - 11.6 ns
   * - tt
     - 32
     - 410.0 mV
     - 308.5 mV
     - 8.7 mV (out of band)
     - 24.2 ns
   * - ss
     - 1
     - 19.4 mV
     - 42.5 mV
     - 256.9 mV (out of band)
     - 36.4 ns
   * - ss
     - 2
     - 45.1 mV
     - 77.4 mV
     - 244.0 mV (out of band)
     - 36.4 ns
   * - ss
     - 4
     - 107.0 mV
     - 130.8 mV
     - 222.8 mV (out of band)
     - 37.0 ns
   * - ss
     - 8
     - 218.6 mV
     - 198.9 mV
     - 184.2 mV (out of band)
     - 39.5 ns
   * - ss
     - 32
     - 486.7 mV
     - 312.1 mV
     - 17.9 mV (out of band)
     - 58.1 ns

Wake at most one sf_dff_1 at a time, and at ss not even one while others run in band. Two at once keep the running cells in band at tt but not at ss, and one at ss takes a running cell to 256.9 mV, 1.1 mV under the floor, for part of its wake-up (on one HBT row it kept 0.4 mV above the floor). The wake-up time is about 10 ns at tt and 37 ns at ss for a small group, set by the weakly-on EN switch charging the mirror gates, so space single wakes by at least that. Staggered wakes and local decoupling on VBIAS and VCAS were not simulated. In every run the running cell kept its bit, but at 32 cells its swing fell to 9 mV at tt, where mismatch, which these runs leave out, could flip it. The wake-up dip is on the pending list (``plan:case:wake_group``).

**EN and EN_N sequencing.** EN and EN_N must never be high together. While both are high, the EN switch and the EN_N pull-down of every switching cell conduct in series from VBIAS to VEE, and that load drags VBIAS down for all running cells. Use break before make:

- To wake a cell, take EN_N low first and then EN high.
- To disable a cell, take EN low first and then EN_N high.

Both low for a short time is harmless, because the mirror gates then float and keep their charge. The runs below switch four cells with the two edges 1 ns apart in each order while four cells run. In each pair the order that has both pins high for 1 ns is the worse one, at both corners.

.. list-table:: Four cells switched, EN and EN_N 1 ns apart, four running (``make hookup``, 2026-12-21)
   :header-rows: 1

   * - corner
     - order
     - both high
     - VBIAS dip
     - swing of a running cell
     - wake-up time
   * - tt
     - wake, EN_N falls first
     - never
     - 92.0 mV
     - 247.1 to 305.5 mV
     - 9.7 ns
   * - tt
     - wake, EN rises first
     - 1 ns
     - 265.1 mV
     - 94.9 to 303.6 mV
     - 13.0 ns
   * - tt
     - disable, EN falls first
     - never
     - 22.8 mV
     - 293.3 to 321.3 mV
     -
   * - tt
     - disable, EN_N rises first
     - 1 ns
     - 194.1 mV
     - 201.1 to 318.1 mV
     -
   * - ss
     - wake, EN_N falls first
     - never
     - 104.2 mV
     - 219.5 to 275.1 mV
     - 37.5 ns
   * - ss
     - wake, EN rises first
     - 1 ns
     - 236.4 mV
     - 186.8 to 273.6 mV
     - 39.8 ns
   * - ss
     - disable, EN falls first
     - never
     - 31.3 mV
     - 269.1 to 297.6 mV
     -
   * - ss
     - disable, EN_N rises first
     - 1 ns
     - 117.0 mV
     - 261.8 to 292.6 mV
     -

Waking four cells at once leaves the band in either order, as the previous table shows; the order only adds to the dip. Disabling cells in the right order keeps the running cells in band at both corners, and the rise of their swing when other cells are disabled stays below the 350 mV ceiling.

Some ss runs stopped the first time with a collapsed time step inside sf_bias's loop. The bench repeats such a run with a greatest time step of 0.1 ns instead of 0.5 ns, and if that collapses too, with 10 ps, and the rows in ``hookup.csv`` carry the run names ending in ``_fine`` or ``_finer``. In this table they are ``hookup/ss/wake_en_n_first4_fine``, ``hookup/ss/wake_en_first4_fine``, ``hookup/ss/sleep_en_first4_finer``, ``hookup/ss/sleep_en_n_first4_finer``.

Rules for cells not drawn yet
-----------------------------

Two cases from the second reading of the plan bind cells that are not drawn yet, and they stand here so that the cells are drawn to them.

- sf_efdrv_1: ZE and ZE_N sit one VBE below the CML levels, which puts the single-level pair of sf_buf_1 at about 1.8 V VCE (1.80 V at -40 C and 1.66 V at 125 C in ``make cases``). They may drive only block ports or a receiver buffer whose input pair is shielded by HBT cascodes with their bases at VCC.
- sf_dffr_1, sf_dffs_1 and sf_cmos2cml: RST_N (SET_N) must rise before RST (SET) falls. sf_cmos2cml makes that order with an output of its own, and a bench releases reset in both clock phases with sf_cmos2cml driving, at worst skew and with mismatch.


Fill and tap cells
------------------

sf_fill_1, sf_fill_2 and sf_tap hold no logic. They carry the four rails of the template (VCC, VEE, VBIAS and VCAS) across the gaps that a placer leaves in a row, so that every rail runs unbroken from one end of a row to the other by abutment.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - area
     - content
     - LEF class
   * - sf_fill_1
     - 1 column (0.48 um)
     - 9.9 um2
     - rails only; one column is too narrow for a contacted ptap1, so its neighbours' row taps serve
     - CORE SPACER
   * - sf_fill_2
     - 2 columns (0.96 um)
     - 19.8 um2
     - rails and the row's ptap1 under VEE
     - CORE SPACER
   * - sf_tap
     - 16 columns (7.68 um)
     - 158.0 um2
     - rails, row tap, and an sg13_lv_nmos capacitor from each bias rail to VEE (w = 24 um in two 12 um fingers, l = 1 um)
     - CORE WELLTAP

The capacitors of sf_tap decouple VBIAS and VCAS locally. VBIAS and VCAS carry only gate load, so a cell that wakes draws its gate charge from the rails, and the capacitors are there to supply that charge near the cell. Their effect on the hook-up bench's wake case (``plan:case:wake_group``) has not been simulated yet. The gate sees at most VCAS, 1.24 V at 2.625 V, below the 1.65 V rating.

You place sf_tap cells in the rows of a block as the block flow does, and let the placer fill every remaining gap with sf_fill_2 and sf_fill_1.

