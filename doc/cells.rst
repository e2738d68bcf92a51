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
     - EN high and EN_N low turn the tree on
   * - VBIAS, VCAS
     - bias rails
     - from sf_bias, gate load only
   * - VCC, VEE
     - supply rails
     - 2.5 V and 0 V

The tail stack, from the emitters down, is a cascode (sg13_lv_nmos w = 8 um, l = 0.13 um, 4 fingers) with its gate on VCAS, and a mirror (w = 8 um, l = 0.5 um, 4 fingers) whose gate is VBIAS through an EN pass switch or VEE through an EN_N pull-down (both w = 1 um, l = 0.5 um). Shutting the mirror off at its gate keeps the switch out of the current path, and the cascode holds the voltage of a floating off tree away from the mirror.

The cell is 30 columns (14.40 um) wide and 241.9 um2 in area. In the sign-off run of this revision (``signoff run signoff/slipflop.toml``) its logic was re-simulated on the extracted netlist at tt and ss with sf_bias as the fixture, and every output settled inside the levels (0 at or below VCC - 0.25 V, 1 at or above VCC - 0.05 V).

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
   * - EN, EN_N, VBIAS, VCAS, VCC, VEE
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
     - 113 columns (54.24 um)
     - 911.2 um2
     - 8
     - one tree, two followers
   * - sf_dff_1
     - 197 columns (94.56 um)
     - 1588.6 um2
     - 14
     - two trees, two shared followers

The HBTs of a cell stand in one row in this order: the two followers, then for each latch its data pair, clock pair and hold pair. The data pair's emitters and the clock pair's collectors join on Metal3 at the height of the emitters, and so do the hold pair's. The follower outputs run on two Metal3 tracks under the emitters, and Q, Q_N (and the master's M, M_N in sf_dff_1) on the four Metal3 tracks between the HBT row and the loads.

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
     - A to Z 6.6 / 6.6
     -
     -
     - A 8.3 fF
     - 1.32 mW
   * - sf_lat_1, tt
     - D to Q 17.5 / 14.7, CLK to Q 24.0 / 26.2
     - 15.2 / 15.2
     - 4.8 / 4.8
     - D 8.3 fF, CLK 2.8 fF
     - 2.35 mW
   * - sf_dff_1, tt
     - CLK to Q 34.6 / 37.6
     - 4.3 / 4.7
     - 5.8 / 5.5
     - D 8.3 fF, CLK 2.9 fF
     - 3.64 mW
   * - sf_buf_1, ss
     - A to Z 8.0 / 7.8
     -
     -
     - A 9.2 fF
     - 1.05 mW
   * - sf_lat_1, ss
     - D to Q 20.4 / 17.0, CLK to Q 30.3 / 33.3
     - 15.7 / 15.5
     - 8.0 / 8.0
     - D 9.1 fF, CLK 3.1 fF
     - 1.86 mW
   * - sf_dff_1, ss
     - CLK to Q 43.8 / 47.7
     - 6.6 / 7.2
     - 13.5 / 13.2
     - D 9.1 fF, CLK 3.3 fF
     - 2.88 mW

All of a CML cell's power is static, so the power column is the Liberty leakage of the enabled cell, with sf_bias on a supply of its own. The clock arcs were characterised from rest, which is their slowest case. A clock edge a few nanoseconds earlier shortens clock-to-Q by up to about 4 %, so a hold analysis on an active block sees shorter delays than the tables.

The divide-by-two toggle rate of sf_dff_1, with Q_N fed back to D and a second flip-flop as its load, is in ``toggle.rst``. On the extracted netlist it is 10.8 GHz at tt and 4.2 GHz at ss, both limited by the 258 mV swing bound; the logic keeps toggling with a smaller swing up to 25.6 GHz and 18.4 GHz. The layout's wiring roughly halves the rate that the schematic gives.

sf_bias
-------

sf_bias makes VBIAS and VCAS for every mirror and cascode in a block. It is one cell per block, 96 columns (46.08 um) wide and 774.1 um2 in area, and it draws about 1.2 mA.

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

Rules for cells not drawn yet
-----------------------------

Two cases from the second reading of the plan bind cells that are not drawn yet, and they stand here so that the cells are drawn to them.

- sf_efdrv_1: ZE and ZE_N sit one VBE below the CML levels, which puts the single-level pair of sf_buf_1 at about 1.8 V VCE (1.80 V at -40 C and 1.66 V at 125 C in ``make cases``). They may drive only block ports or a receiver buffer whose input pair is shielded by HBT cascodes with their bases at VCC.
- sf_dffr_1, sf_dffs_1 and sf_cmos2cml: RST_N (SET_N) must rise before RST (SET) falls. sf_cmos2cml makes that order with an output of its own, and a bench releases reset in both clock phases with sf_cmos2cml driving, at worst skew and with mismatch.
