Design review
=============

The architecture plan went through one round of design review before any
cell was drawn. The findings came from reading the plan and from hand
calculation, and each one was answered by a change to the plan without
easing a requirement. They are listed below as R1 to R11. A second review,
also a reading of the plan, added three cases, listed as S1 to S3. The
second review gave no severities, so the ones shown for S1 to S3 are the
project's own, on the same scale as the first round.

The last column tells you where each finding is checked. Where that part is
not built yet, the column names the row of the pending list that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With EN low at 2.625 V, the floating emitter node of sf_buf_1 (about
       2.25 V at 125 C) lands across the off shut-off FET, beyond the
       1.65 V NMOS rating.
     - A cascode NMOS with its gate on VCAS (1.2 V) is placed above every
       mirror, and EN and EN_N act on the mirror gate instead of a series
       switch. This is done in sf_buf_1 and sf_bias.
     - The device-limit bench (``limits_CELL``, run by signoff as
       ``python3 -m characterize.benches limits CELL``, rows nmos_vgs_max,
       nmos_vgd_max and nmos_vds_max) runs every cell with EN low and high,
       at 2.375 and 2.625 V, -40 to 125 C, at tt, ss and ff. The worst
       NMOS VDS was 1.39 V (ss, 125 C, 2.625 V) in the sign-off run.
   * - R2
     - high
     - A clock follower output at about 1.66 V (1.90 V at 2.625 V and
       125 C) appears directly as the VDS of a plain mirror sink.
     - The same cascode stack is placed under every follower.
     - The device-limit rows of sf_lat_1 and sf_dff_1, whose followers
       each have a cascode and mirror sink, in every state with EN high and
       low. The largest NMOS VDS in them was 1.39 V (ss, 125 C, 2.625 V)
       in the sign-off run.
   * - R3
     - high
     - Releasing RST or SET while CLK is high lets Q change without a clock
       edge, because the transparent slave passes the master's bit or an
       unforced master resolves on mismatch.
     - The override tree forces both the master and the slave.
     - sf_dffr_1 and sf_dffs_1 are not built yet
       (``plan:cell:sf_dffr_1``, ``plan:cell:sf_dffs_1``), nor is
       the release bench (``plan:bench:release``).
   * - R4
     - high
     - A skewed change of SE and SE_N while CLK is high starves the hold
       pair for about 50 ps at 125 C, which is long enough for the master
       to lose its bit.
     - Selects must be stable while CLK is high. Liberty gives every select
       a setup to the rising edge and a hold to the falling edge.
     - The select-skew bench (``make select-skew``, ``select_skew.rst``)
       changes SE and SE_N with skew in both orders while CLK is high on
       the extracted sf_sdff_1 and checks the stored bit afterwards. The
       Liberty's select setup and hold wait for sf_sdff_1's
       characterisation (``plan:lib:sf_sdff_1``).
   * - R5
     - high
     - sf_edff_1 used EN low as its hold mode, which also shut off every
       tree and lost the stored bit.
     - DE and DE_N pick D or the fed-back Q, and EN only powers the cell
       down.
     - sf_edff_1 is not built yet (``plan:cell:sf_edff_1``).
   * - R6
     - medium
     - Without stated levels, CMOS-level pins were judged against half of
       VCC or driven to 2.5 V on thin-oxide gates.
     - Every CMOS-level input has levels of 0 and 1.2 V, sf_cmos2cml's
       outputs have their own stated levels, and EN is kept out of every
       Liberty function.
     - signoff's logic, liberty and arcs checks on sf_buf_1, sf_lat_1 and
       sf_dff_1 at tt, ss and ff, with EN held at 1.2 V and EN_N at 0 V as
       bias pins. EN is in no Liberty function, and the Verilog models read
       EN and EN_N only for the shut-off state (U1). sf_sdff_1's
       benches drive SE and SE_N at 0 and 1.2 V, and signoff's
       configuration gives them those levels; its logic and arcs checks
       wait for its Liberty (``plan:lib:sf_sdff_1``). The cells with set
       and reset pins are not built yet and are held by their own cell
       rows.
   * - R7
     - medium
     - ZE and ZE_N sit one VBE below the CML levels, so into a latch input
       they forward-bias a clock HBT's base-collector junction (0.84 V) or,
       into CLK, leave the tail stack 0.02 V.
     - The outputs are named ZE and ZE_N and may drive only a restricted
       set of inputs. S1 tightens that set.
     - sf_efdrv_1 and the block flow's own connection check are not built
       yet (``plan:cell:sf_efdrv_1``, ``plan:block:ze_check``).
   * - R8
     - high
     - At a strap pitch chosen only for the 10 mV drop budget (about
       100 um), a 1.2 um Metal1 rail under rows of sf_dff_1 carries about
       3 mA, far past its current limit.
     - Straps are placed at most 30 um apart, set by the 0.8 mA per um limit
       at 125 C, and every cell keeps Metal4 columns free for them.
     - The rail-current report of the routed block, which is not built yet
       (``plan:block:rail_current``).
   * - R9
     - high
     - Fed only from one end of its 250 um row, sf_lfsr4 sees 80 to 107 mV
       of VEE drop, and the swing of the far tails falls to about 160 mV at
       125 C.
     - The tiling script lands Metal4 straps at most 30 um apart, and the
       LFSR bench runs on an extraction with wire resistance.
     - sf_lfsr4 is not built yet (``plan:lfsr:rc_tt``,
       ``plan:lfsr:rc_ss``).
   * - R10
     - medium
     - A flip-flop drawing 0.3 uA disabled at tt and 125 C draws about 2 uA
       on fast silicon at 2.625 V, and no corner covered that case.
     - The device-limit and disabled-current rows also run at 2.625 V and
       at an ff corner at 125 C.
     - The ff corner of the sign-off configuration, and the rows
       disabled_current (at 125 C, 2.375 and 2.625 V) and the device
       limits at every corner. The worst disabled current was 0.96 uA
       (sf_dff_1, ff, 2.625 V) in the sign-off run.
   * - R11
     - medium
     - At -40 C, 2.375 V and the wcs models the top of the tail stack is
       about 0.59 V, so the stack margin is 0.19 V and not the 0.3 V first
       stated.
     - The plan states 0.19 V and counts the cascode as part of the stack.
     - The headroom study (``doc/headroom.rst``). It reproduces the 0.59 V
       stack top but finds that the cascode and mirror need 0.54 V there,
       leaving 22 to 36 mV rather than 0.19 V, and that the tail mirror
       leaves saturation at 2.375 V and high temperature. Both stay open
       (``plan:case:stack_margin``, ``plan:case:mirror_saturation``).
   * - S1
     - high
     - With sf_efdrv_1 driving sf_buf_1 at -40 C and 2.5 V, the buffer's
       unshielded single-level pair sees about 1.8 V VCE against the 1.4 V
       limit.
     - Accepted as a case for the plan. ZE and ZE_N may drive only block
       ports or a receiver buffer whose input pair is shielded by HBT
       cascodes with their bases at VCC.
     - The case holds. ``make cases`` drives the extracted sf_buf_1 at
       VCC - 0.90 V and VCC - 1.20 V (tt, 2.5 V) and reads 1.80 V VCE on
       the off side at -40 C and 1.66 V at 125 C. It fails once the largest
       VCE at -40 C no longer passes the 1.4 V limit, so CI reports when
       the case stops reproducing.
       sf_efdrv_1 and the receiver are not built yet
       (``plan:cell:sf_efdrv_1``, ``plan:case:s1_efdrv_receiver``).
   * - S2
     - high
     - If RST falls before RST_N rises, neither the override tree nor the
       clocked tree has current during the gap, so the forced state decays
       and mismatch decides Q.
     - RST_N (SET_N) must rise before RST (SET) falls, from a dedicated
       output order in sf_cmos2cml. A bench releases reset in both clock
       phases with sf_cmos2cml driving, at worst skew and with mismatch.
     - Not simulated, because neither sf_dffr_1 nor sf_cmos2cml is drawn
       yet (``plan:case:s2_release_order``).
   * - S3
     - medium
     - The swing bench gives sf_bias and the cell one VEE, so a cell that
       measures 255 mV there falls to about 242 mV where the block's
       allowed 10 mV of VEE drop lifts its VEE.
     - The swing bench is run with the cell's VEE offset by +10 mV and
       -10 mV from that of sf_bias, against the same band.
     - The swing rows of every logic cell run at VEE offsets of -10, 0
       and +10 mV. The least swing was 262.8 mV (sf_dff_1, ss, 125 C,
       2.375 V, +10 mV) against the 258 mV lower bound.

Review of the compact floorplan
-------------------------------

The compact floorplan of the central cells (``template.rst``, Two HBT
rows) was reviewed as a proposal before any cell was redrawn on it. One reviewer got
only the plan, the specification's limits and the floorplan text, worked
the wiring capacitance of the clock, M and Q nets, the headroom and device
limits at the worst corner, abutment and flipping, the ptap1 distance, the
strap pitch, the pins and the budgets to numbers, and reported only the
faults it could show. It placed the kit's npn13G2 and ptap1 PCells in one
KLayout run and worked everything else by hand. It found three faults, all
in the wiring estimate, and every other case held. The reviewer gave no
severities, so the ones shown are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Finding
     - Severity
     - Case
     - Fix
     - Covered by
   * - F1
     - low
     - CLKS and CLKS_N of sf_dff_1 run 14.5 um side by side on Metal3 at
       3.16 um, inside Magic's 8 um coupling reach, so they couple by
       0.18 fF and not the 0.05 fF the proposal gave.
     - The table in the proposal carries 0.18 fF.
     - The extraction of the redrawn sf_dff_1 (``make extract``) finds
       0.37 fF between CLKS and CLKS_N, twice the corrected estimate, in a
       clock net of 4.20 fF in all (``template.rst``, Wiring capacitance).
   * - F2
     - low
     - The drops of Q and Q_N to their loads sit on adjacent Metal2
       columns for 1.2 um, which adds 0.20 fF of coupling to the 0.29 fF
       on Metal3 (0.50 fF for Z and Z_N of sf_buf_1).
     - The table carries the drops.
     - The same extraction finds 1.16 fF between Q and Q_N in all.
   * - F3
     - medium
     - Today's M and Q couple to their complements by 1.2 to 1.6 fF more
       than their Metal3 tracks can, so scaling only the ground part
       assumed that part would vanish. With it carried over, the estimated
       clock-to-Q is 17.7 ps from the wiring study and 19.8 ps from the
       Liberty arcs, not 16 and 18 ps.
     - The table carries 1.6 fF over for M and for Q, and the estimate
       reads 17.7 and 19.8 ps, under the 24 ps target.
     - The same extraction finds 1.24 fF between M and M_N and 1.16 fF
       between Q and Q_N, below the 1.9 and 2.1 fF carried. The clock-to-Q
       goal of sf_dff_1 is measured by signoff's own bench
       (clock_to_q_sf_dff_1) and by the characteriser.

The same work found that a row of sf_buf_1 at the highest tree current
needs Metal4 straps at most about 21.5 um apart to keep its rail under
0.8 mA per um at 125 C, which the plan's 30 um does not meet. That is a
row of the pending list (``plan:case:strap_pitch``) for the block flow.

Faults found in use
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 47 47

   * - Fault
     - Failing case
     - Fix
   * - U1
     - The Verilog models ignored EN and EN_N, so a disabled cell
       simulated as a working one.
     - The models give 1 on both outputs with EN low and EN_N high, as
       the transistors do. A unit test runs the committed models.

You can find every open row, including the ones named above, in
signoff/pending.
