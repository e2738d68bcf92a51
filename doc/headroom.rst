Headroom and swing
==================

A slipflop latch stacks its devices between VCC and VEE in this order: the rppd loads, the level-1 data and hold pairs, the level-2 clock pair, and the tail stack of a cascode sg13_lv_nmos on VCAS over a mirror on VBIAS. The level-2 bases are driven one VBE below the CML levels by emitter followers, each with a cascode and mirror sink of its own. Between -40 and 125 C and at both supply limits, every HBT must stay out of saturation and below its VCE rating, and every NMOS of a stack should stay in saturation. This chapter gives the figures from the kit's models that set the swing band and the margin at each level, and compares them with the plan's first simulation.

Every figure below comes from a run of ``characterize/headroom.py`` and names that run (for example ``headroom/vbe/tt/-40``). Each table title also says which circuit the numbers came from: a single device, the extracted sf_buf_1 or the schematic latch tree. ``doc/headroom_data.csv`` holds every figure with its run, source, limit, margin and status. The deck and the ngspice output of a run stay in its run folder, ``build/headroom/`` followed by the run name.

Running the study
-----------------

Run the study from the repository root:

.. code-block:: sh

   make headroom

This runs ``python -m characterize.headroom --workers 6`` in the project's virtual environment. On a machine shared with other work, give fewer workers (``build/venv/bin/python -m characterize.headroom --workers 2``). The script first runs ``signoff extract signoff/slipflop.toml sf_buf_1``, so the sf_buf_1 figures belong to the layout in ``build/gds``. Use ``--no-extract`` to keep the netlist that is already in ``build/extracted``. It then spreads 112 ngspice runs over the workers through the runner in ``characterize/ngspice.py``, one ngspice at a time in each worker and one thread in each ngspice. A run that fails stops the study with the run's name and nothing is written. A run fails when ngspice is missing, exits with a non-zero code, prints an error or fatal line, reports a failed measure, leaves a figure out or prints it as something other than a finite number, or is still running after its time-out (120 s by default, ``--timeout``). One more run follows, the select switch of the split tree alone, which checks the switch's drop (see Headroom in the split tree). Two messages are expected and are not errors: the rppd model's "greater than specified by vmax" warnings at high temperature, and the VBIC model's note that its temperature limiting function received NaN, which ngspice prints once, before the analysis, for every deck with an npn13G2.

The swing band and the device limits come from the specification's own rows in ``signoff/slipflop.limits.toml``, and the study stops if those rows are missing or disagree with each other. It also stops if a device of the latch tree has a name, model or size that differs from its counterpart in the sf_lat_1 schematic, or a device of the split tree from its counterpart in the sf_sdff_1 schematic.

The figures in this chapter come from the run of 2026-12-21, ``build/venv/bin/python -m characterize.headroom --workers 3 --no-extract``, which took 43 s on this 8-core machine with the sf_buf_1 netlist already extracted. Its buffer and latch figures are identical to those of the run before it, which had no split tree. Earlier runs of the study took 11 to 20 s on 6 workers and 38 to 40 s on one worker, and gave identical figures on one worker and on six. The first lines of the CSV file record the inputs below, the limits read and the run time.

.. list-table:: Inputs of the run reported here
   :header-rows: 1

   * - input
     - file
     - sha256 (first 16 digits)
   * - extracted sf_buf_1
     - ``build/extracted/sf_buf_1.spice``
     - 45596c0bc9c8dcbd
   * - sf_bias schematic
     - ``cells/sf_bias.cdl``
     - 83c64343e2cdca0c
   * - latch tree
     - ``characterize/latch_tree.sp``
     - 27a2eececfb5f539
   * - sf_lat_1 schematic
     - ``cells/sf_lat_1.cdl``
     - 3ff51448778f2aff
   * - split tree
     - ``characterize/split_tree.sp``
     - 3d1d3804d95f978a
   * - sf_sdff_1 schematic
     - ``cells/sf_sdff_1.cdl``
     - 4de05b581e084563
   * - specification
     - ``signoff/slipflop.limits.toml``
     - 5c9ea8f4d77e9e51

sf_bias sets VBIAS and VCAS for every tree, so a change to it moves the tail current, VCAS and every stack margin below. Its reference now sets the swing at about 7/57 of VCC, which is 307 mV at 2.5 V. Rerun the study after such a change and update this chapter.

Circuits
--------

.. list-table:: Runs of the study
   :header-rows: 1

   * - run names
     - circuit
     - source
   * - ``headroom/vbe/CORNER/T``
     - one npn13G2 (Nx = 1, le = 0.9 um, we = 0.07 um), collector tied to base, 0.5 mA forced into that node
     - single device
   * - ``headroom/switch/CORNER/T``
     - two npn13G2 on rppd loads (w = 1 um, l = 2 um) at VCC = 2.5 V, ideal 0.5 mA tail, bases swept differentially about VCC - 0.15 V in 0.5 mV steps
     - single device pair
   * - ``headroom/saturation/CORNER/T``
     - one npn13G2 at a fixed base current that gives IC = 0.5 mA at VBC = 0, with VBC swept from 0 to 1 V in 1 mV steps, once with the model's self-heating and once without it (selft = 0)
     - single device
   * - ``headroom/buffer/CORNER/VCC/T``
     - sf_buf_1 as extracted, A at VCC, A_N at VCC - 0.3 V, EN at 1.2 V, EN_N at 0 V, VBIAS and VCAS from the sf_bias schematic
     - extracted sf_buf_1
   * - ``headroom/latch/CORNER/VCC/T/PHASE``
     - ``characterize/latch_tree.sp`` with D and HOLD at VCC, D_N and HOLD_N at VCC - 0.3 V, the clock pins at CML levels, VBIAS and VCAS from the sf_bias schematic
     - schematic latch tree
   * - ``headroom/split/CORNER/VCC/T/PHASE/HALF``
     - ``characterize/split_tree.sp`` with D, SI and HOLD at VCC, D_N, SI_N and HOLD_N at VCC - 0.3 V, the clock pins at CML levels, SE and SE_N at 0 and 1.2 V, VBIAS and VCAS from the sf_bias schematic
     - schematic split tree
   * - ``headroom/switch-check``
     - the select switch alone (w = 16 um, l = 0.13 um, ng = 8), gate at 1.2 V, source held at the mirror drain of ``headroom/split/ss/2.375/-40/clk-high/d-on`` and that run's tail current forced into its drain
     - single device

CORNER is ``tt`` (mos_tt, hbt_typ, res_typ, cap_typ) or ``ss`` (mos_ss, hbt_wcs, res_wcs, cap_wcs). T is -40, 27, 125 or 150 C, and VCC is 2.375 or 2.625 V. PHASE is ``clk-high`` (data pair conducting) or ``clk-low`` (hold pair conducting) in the latch tree, which is transparent while CLK is high. The split tree is a flop's master, transparent while CLK is low, so there ``clk-high`` is the hold pair and ``clk-low`` the data pair conducting. HALF is ``d-on`` (SE at 0 V, SE_N at 1.2 V) or ``si-on`` (SE at 1.2 V, SE_N at 0 V), and the split tree runs only at -40 and 125 C. The latch tree also runs at tt and VCC = 2.5 V, for comparison with the plan.

The latch tree is a schematic written for this study. Its level-1 data pair and hold pair share one pair of rppd loads (w = 1 um, l = 2 um, as in the cells). The level-2 clock pair sits under them, and its bases are driven through two npn13G2 emitter followers. The tail is a cascode (w = 8 um, l = 0.13 um, ng = 4) on VCAS over a mirror (w = 8 um, l = 0.5 um, ng = 4) on VBIAS. Each follower sink is a cascode (w = 4 um, l = 0.13 um, ng = 2) over a mirror (w = 3.2 um, l = 0.5 um, ng = 2), which makes about 0.4 of the tail current. Every device has the name, model and size of its counterpart in the sf_lat_1 schematic. The hold pair's bases are driven at the held CML levels instead of from the outputs, so the operating point is unique. The tree has no EN switch, so its mirror gates take VBIAS directly, and no select switch.

The split tree is the master of the sf_sdff_1 schematic with its clock followers, written for this study in the same way. Its two halves each have a data pair, a clock pair and a tail stack of a cascode, a select switch (w = 16 um, l = 0.13 um, ng = 8, gate on SE_N in half D and on SE in half SI) and a mirror, and they share the hold pair and the loads. Every device has the name, model and size of its counterpart in the sf_sdff_1 schematic. As in the latch tree, the hold pair's bases are driven at the held levels and the mirror gates take VBIAS directly. The slave of sf_sdff_1 is a plain latch tree and is left out. The half that the select leaves off carries no current, so its nodes float, and its devices are judged on rows of their own (``idle``).

The margins are defined as follows. Voltages are taken at the device terminals, and the limits are the specification's.

.. list-table:: Quantities and limits
   :header-rows: 1

   * - quantity
     - definition
     - judged against
   * - forward VBC
     - base minus collector voltage of an HBT, greatest in its level
     - at most 0.4 V
   * - largest VCE
     - collector minus emitter voltage, greatest over every HBT in the tree
     - at most 1.4 V
   * - largest NMOS VDS
     - drain-source voltage, greatest over every NMOS in the tree
     - at most 1.65 V
   * - VDSsat
     - the PSP model's own saturation voltage, the operating-point value ``vdss``
     - none, reported only
   * - stack margin
     - cascode drain voltage less the sum of the cascode's and the mirror's VDSsat and, in a split tree, the select switch's VDS
     - at least 0
   * - switch drop
     - select switch VDS, in the conducting half of a split tree
     - none, reported only
   * - cascode margin
     - cascode VDS less its VDSsat
     - at least 0
   * - mirror margin
     - mirror VDS less its VDSsat
     - at least 0
   * - swing
     - difference of the two output voltages
     - 258 mV to 350 mV

Note that the mirror's VDS is set by VCAS less the cascode's VGS, not by the tree above it. A large stack margin can therefore hide a mirror that is out of saturation, and you should read the mirror margin as well.

Single-device figures
---------------------

VBE at 0.5 mA
~~~~~~~~~~~~~

.. table:: VBE of one npn13G2 at 0.5 mA, VCB = 0 (single device, runs headroom/vbe/CORNER/T)

   =====  ======  ======  ========  =================  ====================
   T (C)  tt (V)  ss (V)  plan (V)  tt less plan (mV)  self-heating, tt (K)
   =====  ======  ======  ========  =================  ====================
   -40    0.898   0.909   0.896     +2.4               5.1
   27     0.845   0.857   0.842     +2.7               4.8
   125    0.759   0.773   0.756     +3.2               4.3
   150    0.736   0.751   0.733     +3.1               4.2
   =====  ======  ======  ========  =================  ====================

The study's VBE is 2.4 to 3.2 mV above the plan's first simulation at every temperature, so it confirms the plan's values to within 4 mV. The study holds VCB at 0, and the model's self-heating then warms the junction by 4.2 to 5.1 K. The plan does not record the collector voltage of its run. A higher collector voltage warms the device more, and each kelvin lowers VBE by about 0.8 mV (the slope of the tt column), so about 4 K more self-heating would account for the difference. The ss models (hbt_wcs) raise VBE by 10 to 15 mV.

Full-switch input
~~~~~~~~~~~~~~~~~

.. table:: Differential input for 99:1 switching at 0.5 mA tail (single pair, runs headroom/switch/CORNER/T)

   =====  =======  =======  =========  =========================
   T (C)  tt (mV)  ss (mV)  plan (mV)  VT ln 99, calculated (mV)
   =====  =======  =======  =========  =========================
   -40    109.2    113.6    109        92.3
   27     137.3    141.3    137        118.9
   125    180.2    183.8    180        157.7
   150    191.5    195.0    191        167.6
   =====  =======  =======  =========  =========================

The tt column reproduces the plan's 109, 137, 180 and 191 mV to within 0.5 mV. The sweep is of the real device, so emitter and base resistance are included, and it needs 17 to 24 mV more than the ideal VT ln 99. The thesis's 120 mV (Rensselaer SiGe FPGA thesis, Chapter 3, section V, and Silicon germanium programmable circuits for gigahertz applications, section 2.2) is the ideal figure at room temperature for an IBM process. It is replaced by the tt and ss columns above. The ss models need 3.5 to 4.4 mV more than tt.

Saturation
~~~~~~~~~~

The study uses this criterion. The base current is held at the value that gives IC = 0.5 mA at VBC = 0, and VBC is raised by lowering the collector voltage. The saturation VBC is the forward VBC at which IC has fallen 1 % below its value at VBC = 0. Each run measures it twice, with the model's self-heating and without it. With self-heating, IC first rises as VCE falls (by 0.4 % to 1.8 % at VBC = 0.4 V), because the device cools and its current gain rises, and this delays the 1 % drop. The isothermal figure is lower at every temperature, and the study uses the lower of the two as the saturation VBC.

.. table:: Forward VBC at which IC falls 1 % at fixed base current (single device, runs headroom/saturation/CORNER/T)

   =====  =================  ==================  =================  ==================  ========================  =========================================  ==================================================
   T (C)  tt isothermal (V)  tt self-heated (V)  ss isothermal (V)  ss self-heated (V)  VCE at tt isothermal (V)  IC change at VBC 0.4 V, tt isothermal (%)  substrate current at VBC 0.4 V, tt isothermal (pA)
   =====  =================  ==================  =================  ==================  ========================  =========================================  ==================================================
   -40    0.717              0.759               0.721              0.762               0.19                      -0.14                                      0.48
   27     0.624              0.668               0.633              0.675               0.22                      -0.15                                      0.50
   125    0.478              0.518               0.492              0.531               0.28                      -0.31                                      170
   150    0.439              0.477               0.454              0.492               0.30                      -0.53                                      1009
   =====  =================  ==================  =================  ==================  ========================  =========================================  ==================================================

The saturation VBC is 0.478 V at 125 C and 0.439 V at 150 C (tt, isothermal, runs ``headroom/saturation/tt/125`` and ``headroom/saturation/tt/150``), and higher at ss and at lower temperatures. At the plan's 0.4 V, IC has fallen by 0.53 % at most and the substrate current is about 1 nA at 150 C. The study therefore supports the plan's 0.4 V limit, with 78 mV to spare at 125 C and 39 mV at 150 C.

Two reservations apply. The kit's model card states a fitted range of VCE from 0.4 V to 2.0 V, and the isothermal 1 % points lie at VCE of 0.19 V to 0.30 V (the self-heated ones lower still), so the figures above are extrapolations of the model. At the 0.4 V limit itself VCE is VBE less 0.4 V, which is 0.50 V at -40 C and 0.36 V at 125 C, at the edge of the fitted range. The criterion is also a DC one. The charge that a forward-biased collector junction stores slows switching before it costs DC current, and that was not studied.

Swing band
----------

The plan sets the lower bound of the swing at 1.4 times the 99:1 full-switch input at 125 C, and the upper bound where the forward VBC of the top level reaches the saturation limit. In sf_buf_1 and in the latch tree the top level's forward VBC equals the swing, because its base sits at VCC and its collector at VCC less the swing (compare the VBC and swing columns below).

.. table:: Swing band (derived from the single-device runs named)

   =============================================  ==========  ===================  ========================================
   bound                                          study (mV)  specification (mV)   from
   =============================================  ==========  ===================  ========================================
   lower, 1.4 times the 99:1 input at 125 C, ss   257.3       258                  headroom/switch/ss/125
   lower, the same at tt                          252.3       258                  headroom/switch/tt/125
   lower at 150 C (stretch), ss                   273.0       258                  headroom/switch/ss/150
   upper, least saturation VBC from -40 to 125 C  478         350                  headroom/saturation/tt/125
   upper, with the 0.4 V device limit             400         350                  headroom/saturation/tt/125 and the limit
   =============================================  ==========  ===================  ========================================

The specification's lower bound of 258 mV holds. 1.4 times the 99:1 input at 125 C is 257.3 mV at ss and 252.3 mV at tt, so 258 mV leaves 0.7 mV at ss. The plan's first figure of 250 mV was 7.3 mV too low at ss. At 150 C the same rule gives 273.0 mV, above the 258 mV that the stretch rows apply there. The upper bound of 350 mV holds. It leaves 50 mV to the 0.4 V device limit and 128 mV to the saturation VBC of 0.478 V at 125 C.

The measured swings lie from 280 to 325 mV in sf_buf_1 and from 270 to 321 mV in the latch tree over every run, inside the specification's band. The least swing from -40 to 125 C is 272 mV (``headroom/latch/ss/2.375/125/clk-high``, schematic latch tree), 14 mV above the lower bound. At 150 C and 2.375 V only the latch tree at ss falls below the 273 mV that the rule gives there, with 270 mV (``headroom/latch/ss/2.375/150/clk-high``). The other runs at that point give 276 to 284 mV.

Headroom in sf_buf_1
--------------------

sf_buf_1 has one HBT level, so its emitter node is also the top of its tail stack.

.. table:: Nodes of sf_buf_1 (extracted sf_buf_1, runs headroom/buffer/CORNER/VCC/T)

   ======  =======  =====  =========  ========  =========  ==========  =======================  ==============  ==================  =================
   corner  VCC (V)  T (C)  VBIAS (V)  VCAS (V)  tail (uA)  swing (mV)  emitters, stack top (V)  mirror VDS (V)  cascode VDSsat (V)  mirror VDSsat (V)
   ======  =======  =====  =========  ========  =========  ==========  =======================  ==============  ==================  =================
   tt      2.375    -40    0.723      1.125     500        292         1.475                    0.348           0.240               0.315
   tt      2.375    27     0.751      1.125     498        290         1.529                    0.377           0.247               0.374
   tt      2.375    125    0.809      1.125     488        286         1.616                    0.415           0.271               0.479
   tt      2.375    150    0.826      1.125     484        284         1.639                    0.425           0.279               0.508
   tt      2.625    -40    0.739      1.243     557        325         1.721                    0.446           0.247               0.325
   tt      2.625    27     0.769      1.243     556        324         1.774                    0.474           0.255               0.386
   tt      2.625    125    0.830      1.243     547        321         1.859                    0.510           0.279               0.494
   tt      2.625    150    0.848      1.243     544        319         1.883                    0.520           0.286               0.523
   ss      2.375    -40    0.767      1.125     456        289         1.468                    0.314           0.225               0.306
   ss      2.375    27     0.793      1.125     453        287         1.522                    0.339           0.233               0.364
   ss      2.375    125    0.848      1.124     442        282         1.607                    0.375           0.256               0.468
   ss      2.375    150    0.864      1.124     438        280         1.630                    0.385           0.264               0.496
   ss      2.625    -40    0.782      1.243     510        323         1.714                    0.412           0.233               0.315
   ss      2.625    27     0.810      1.243     508        322         1.766                    0.435           0.240               0.375
   ss      2.625    125    0.868      1.242     499        318         1.850                    0.469           0.264               0.481
   ss      2.625    150    0.884      1.242     495        316         1.873                    0.478           0.272               0.510
   ======  =======  =====  =========  ========  =========  ==========  =======================  ==============  ==================  =================

.. table:: Margins of sf_buf_1 (extracted sf_buf_1, runs headroom/buffer/CORNER/VCC/T)

   ======  =======  =====  ========  ===============  =================  ===================  ==================  ===============  ====================
   corner  VCC (V)  T (C)  VBC (mV)  VBC margin (mV)  stack margin (mV)  cascode margin (mV)  mirror margin (mV)  largest VCE (V)  largest NMOS VDS (V)
   ======  =======  =====  ========  ===============  =================  ===================  ==================  ===============  ====================
   tt      2.375    -40    292       108              921                888                  33                  0.900            1.127
   tt      2.375    27     290       110              908                905                  3                   0.846            1.152
   tt      2.375    125    286       114              866                930                  -64                 0.759            1.201
   tt      2.375    150    284       116              853                936                  -83                 0.736            1.214
   tt      2.625    -40    325       75               1148               1028                 121                 0.904            1.275
   tt      2.625    27     324       76               1134               1046                 88                  0.851            1.300
   tt      2.625    125    321       79               1087               1070                 17                  0.765            1.349
   tt      2.625    150    319       80               1073               1076                 -3                  0.742            1.363
   ss      2.375    -40    289       111              937                929                  8                   0.907            1.155
   ss      2.375    27     287       113              925                950                  -25                 0.853            1.183
   ss      2.375    125    282       118              883                976                  -93                 0.768            1.232
   ss      2.375    150    280       120              870                982                  -112                0.745            1.246
   ss      2.625    -40    323       77               1166               1069                 97                  0.911            1.302
   ss      2.625    27     322       78               1151               1090                 61                  0.859            1.331
   ss      2.625    125    318       82               1105               1117                 -12                 0.775            1.381
   ss      2.625    150    316       84               1091               1123                 -32                 0.752            1.395
   ======  =======  =====  ========  ===============  =================  ===================  ==================  ===============  ====================

Every HBT limit is met. The forward VBC stays at least 75.0 mV below 0.4 V (``headroom/buffer/tt/2.625/-40``), the largest VCE is 0.911 V (``headroom/buffer/ss/2.625/-40``, the off input transistor), and the largest NMOS VDS is 1.395 V on the cascode (``headroom/buffer/ss/2.625/150``), 255 mV below 1.65 V. The stack margin is 0.85 V or more, because the input pair's emitters sit one VBE below VCC. The mirror margin is negative in 8 of the 16 runs, as low as -112 mV (``headroom/buffer/ss/2.375/150``) and -93 mV within the band temperatures (``headroom/buffer/ss/2.375/125``). See the findings below.

Headroom in the latch tree
--------------------------

The clock-low runs give the same node voltages and level margins as the clock-high runs to within 0.2 mV, because the tree is symmetric. The first table therefore shows the clock-high runs. The follower-sink margin in the second table is the least over both sinks and both phases.

.. table:: Nodes of the latch tree with the clock high (schematic latch tree, runs headroom/latch/CORNER/VCC/T/clk-high)

   ======  =======  =====  ====================  =================  ===============================  =========  ====================  ==========
   corner  VCC (V)  T (C)  level-1 emitters (V)  level-2 bases (V)  level-2 emitters, stack top (V)  tail (uA)  follower, least (uA)  swing (mV)
   ======  =======  =====  ====================  =================  ===============================  =========  ====================  ==========
   tt      2.375    -40    1.476                 1.504              0.607                            490        198                   285
   tt      2.375    27     1.530                 1.563              0.720                            486        198                   283
   tt      2.375    125    1.617                 1.658              0.901                            475        196                   278
   tt      2.375    150    1.641                 1.683              0.950                            471        195                   276
   tt      2.625    -40    1.721                 1.752              0.850                            552        220                   321
   tt      2.625    27     1.775                 1.810              0.961                            549        221                   320
   tt      2.625    125    1.860                 1.903              1.140                            540        219                   316
   tt      2.625    150    1.884                 1.929              1.188                            537        218                   314
   ss      2.375    -40    1.469                 1.499              0.595                            446        180                   282
   ss      2.375    27     1.523                 1.557              0.706                            441        180                   279
   ss      2.375    125    1.609                 1.650              0.884                            429        178                   272
   ss      2.375    150    1.632                 1.675              0.933                            425        177                   270
   ss      2.625    -40    1.714                 1.746              0.837                            504        200                   319
   ss      2.625    27     1.767                 1.803              0.947                            501        201                   317
   ss      2.625    125    1.851                 1.895              1.122                            491        200                   312
   ss      2.625    150    1.874                 1.920              1.170                            488        199                   310
   tt      2.5      -40    1.599                 1.628              0.728                            522        209                   304
   tt      2.5      27     1.652                 1.687              0.840                            519        209                   302
   tt      2.5      125    1.739                 1.781              1.020                            508        208                   297
   tt      2.5      150    1.762                 1.806              1.069                            505        207                   296
   ======  =======  =====  ====================  =================  ===============================  =========  ====================  ==========

.. table:: Margins of the latch tree (schematic latch tree, runs headroom/latch/CORNER/VCC/T/clk-high, follower sinks over both phases)

   ======  =======  =====  =======================  =======================  =================  ===================  ==================  ================================  ===============  ====================
   corner  VCC (V)  T (C)  level-1 VBC margin (mV)  level-2 VBC margin (mV)  stack margin (mV)  cascode margin (mV)  mirror margin (mV)  follower-sink mirror margin (mV)  largest VCE (V)  largest NMOS VDS (V)
   ======  =======  =====  =======================  =======================  =================  ===================  ==================  ================================  ===============  ====================
   tt      2.375    -40    115                      372                      28                 33                   -5                  53                                1.170            1.128
   tt      2.375    27     117                      367                      78                 111                  -33                 23                                1.111            1.157
   tt      2.375    125    122                      359                      133                230                  -97                 -43                               1.016            1.211
   tt      2.375    150    124                      357                      145                262                  -116                -62                               0.990            1.225
   tt      2.625    -40    79                       370                      256                169                  87                  143                               1.173            1.276
   tt      2.625    27     80                       365                      302                246                  55                  111                               1.114            1.305
   tt      2.625    125    84                       357                      350                365                  -16                 41                                1.020            1.358
   tt      2.625    150    85                       355                      361                397                  -36                 21                                0.995            1.373
   ss      2.375    -40    118                      370                      43                 69                   -26                 29                                1.175            1.157
   ss      2.375    27     121                      366                      91                 149                  -58                 -4                                1.117            1.190
   ss      2.375    125    128                      359                      144                268                  -124                -72                               1.024            1.244
   ss      2.375    150    130                      357                      157                299                  -143                -90                               0.999            1.259
   ss      2.625    -40    81                       368                      271                205                  65                  120                               1.178            1.305
   ss      2.625    27     83                       363                      315                285                  30                  85                                1.121            1.337
   ss      2.625    125    88                       356                      362                404                  -42                 13                                1.029            1.392
   ss      2.625    150    90                       354                      372                435                  -63                 -7                                1.004            1.407
   tt      2.5      -40    96                       371                      142                101                  41                  98                                1.171            1.202
   tt      2.5      27     98                       366                      190                179                  11                  67                                1.112            1.231
   tt      2.5      125    103                      358                      241                298                  -57                 -1                                1.018            1.284
   tt      2.5      150    104                      356                      253                329                  -76                 -21                               0.993            1.299
   ======  =======  =====  =======================  =======================  =================  ===================  ==================  ================================  ===============  ====================

The level-1 forward VBC equals the swing and stays at least 79 mV below 0.4 V (``headroom/latch/tt/2.625/-40/clk-high``). The level-2 forward VBC is only 28 to 46 mV, which leaves at least 354 mV of margin. It is small because the followers run at about 0.4 of the tail current and so have a smaller VBE than the level-1 pair. The largest VCE is 1.178 V (``headroom/latch/ss/2.625/-40/clk-high``), 222 mV below 1.4 V. It belongs to the follower on the low clock input, and the off level-2 transistor is within 2 mV of it in every run. Its collector node floats about half a volt below VCC, where the off pair's leakage and the simulator's gmin set it. The largest NMOS VDS is 1.407 V on the follower cascode (``headroom/latch/ss/2.625/150/clk-high``), 243 mV below 1.65 V.

The stack margin is positive in every run. The least is 28 mV at tt, 2.375 V and -40 C (``headroom/latch/tt/2.375/-40/clk-high``), and the mirror of that run is already 5 mV short of its VDSsat. The mirror margin is negative in 12 of the 16 runs at the supply limits and in every run at 2.375 V, as low as -143 mV (``headroom/latch/ss/2.375/150/clk-high``) and -124 mV within the band temperatures (``headroom/latch/ss/2.375/125/clk-high``). At 2.625 V it is negative from 125 C, by 16 mV at tt and 42 mV at ss. The follower sinks' mirrors fall short at 2.375 V from 125 C at tt and from 27 C at ss (at ss -4 mV at 27 C, -72 mV at 125 C and -90 mV at 150 C) and at ss, 2.625 V and 150 C (-7 mV).

Headroom in the split tree
--------------------------

The split tree gives the same node voltages and margins with either half on and in either phase, to within 0.01 mV, apart from the follower sinks and the idle half. The first two tables therefore show the runs with CLK high and half D on. The follower-sink margin is the least over both sinks, both phases and both halves.

.. table:: Nodes of the split tree with CLK high and half D on (schematic split tree, runs headroom/split/CORNER/VCC/T/clk-high/d-on)

   ======  =======  =====  ====================  =================  ===============================  =========  ==========  ================  ==============  ==================  =================  =================
   corner  VCC (V)  T (C)  level-1 emitters (V)  level-2 bases (V)  level-2 emitters, stack top (V)  tail (uA)  swing (mV)  switch drop (mV)  mirror VDS (V)  cascode VDSsat (V)  switch VDSsat (V)  mirror VDSsat (V)
   ======  =======  =====  ====================  =================  ===============================  =========  ==========  ================  ==============  ==================  =================  =================
   tt      2.375    -40    1.477                 1.504              0.608                            477        278         38.3              0.275           0.261               0.332              0.315
   tt      2.375    125    1.620                 1.658              0.904                            453        265         49.4              0.339           0.285               0.355              0.479
   tt      2.625    -40    1.722                 1.752              0.850                            538        313         65.3              0.350           0.266               0.282              0.325
   tt      2.625    125    1.863                 1.903              1.143                            515        301         79.0              0.407           0.292               0.315              0.494
   ss      2.375    -40    1.471                 1.499              0.596                            432        273         35.9              0.248           0.243               0.307              0.306
   ss      2.375    125    1.612                 1.650              0.887                            406        258         46.1              0.306           0.268               0.330              0.468
   ss      2.625    -40    1.715                 1.746              0.838                            491        311         62.7              0.321           0.249               0.263              0.315
   ss      2.625    125    1.854                 1.895              1.125                            466        296         75.4              0.372           0.275               0.294              0.481
   ======  =======  =====  ====================  =================  ===============================  =========  ==========  ================  ==============  ==================  =================  =================

.. table:: Margins of the split tree (schematic split tree, runs headroom/split/CORNER/VCC/T/clk-high/d-on, follower sinks over both phases and halves)

   ======  =======  =====  =======================  =======================  =================  ===================  ==================  ================================  ===============  ====================
   corner  VCC (V)  T (C)  level-1 VBC margin (mV)  level-2 VBC margin (mV)  stack margin (mV)  cascode margin (mV)  mirror margin (mV)  follower-sink mirror margin (mV)  largest VCE (V)  largest NMOS VDS (V)
   ======  =======  =====  =======================  =======================  =================  ===================  ==================  ================================  ===============  ====================
   tt      2.375    -40    122                      373                      -7                 33                   -40                 53                                1.170            1.128
   tt      2.375    125    135                      362                      90                 230                  -140                -43                               1.016            1.211
   tt      2.625    -40    87                       371                      194                169                  25                  143                               1.173            1.276
   tt      2.625    125    99                       360                      278                365                  -87                 41                                1.020            1.358
   ss      2.375    -40    127                      371                      11                 69                   -58                 29                                1.175            1.157
   ss      2.375    125    142                      362                      105                268                  -162                -72                               1.024            1.244
   ss      2.625    -40    89                       369                      211                205                  6                   120                               1.178            1.305
   ss      2.625    125    104                      359                      294                403                  -109                13                                1.029            1.392
   ======  =======  =====  =======================  =======================  =================  ===================  ==================  ================================  ===============  ====================

The select switch is in triode in every run, with a drop of 36 to 79 mV against a VDSsat of 263 to 355 mV. The stack top is within 3 mV of the latch tree's at the same point, so the drop comes out of the cascode and the mirror. Against the latch tree at the same points, the stack margin falls by 32 to 72 mV, the mirror margin by 32 to 71 mV, and the tail current by 13 to 25 uA. The stack margin is -7 mV at tt, 2.375 V and -40 C (``headroom/split/tt/2.375/-40/clk-high/d-on``), where the latch tree keeps 28 mV, and 11 mV at ss at the same point. The mirror margin is negative in 6 of the 8 points and reaches -162 mV (``headroom/split/ss/2.375/125/clk-high/d-on``). At that point the tail carries 406 uA and the master's swing is 257.9 mV, 0.1 mV under the band's lower bound. No bench judges that swing, because the swing bench reads only the outputs of sf_sdff_1, which the slave drives.

The forward VBC, VCE and NMOS VDS limits are met. The level-1 forward VBC stays at least 87 mV below 0.4 V (``headroom/split/tt/2.625/-40/clk-high/d-on``), the largest VCE is 1.178 V on the follower of the low clock input, and the largest NMOS VDS is 1.392 V on the follower cascode (``headroom/split/ss/2.625/125/clk-high/d-on``).

.. table:: The idle half of the split tree, greatest over both phases and halves (schematic split tree, runs headroom/split/CORNER/VCC/T/PHASE/HALF)

   ======  =======  =====  =====================  ==========================  ===========================  ===========================
   corner  VCC (V)  T (C)  idle tail node (V)     across the off switch (V)   largest VCE, idle half (V)   largest NMOS VDS, idle (V)
   ======  =======  =====  =====================  ==========================  ===========================  ===========================
   tt      2.375    -40    0.984                  0.936                       0.902                        0.936
   tt      2.375    125    1.267                  0.945                       0.838                        0.945
   tt      2.625    -40    1.226                  1.053                       0.907                        1.053
   tt      2.625    125    1.509                  1.062                       0.811                        1.062
   ss      2.375    -40    1.130                  0.926                       0.758                        0.926
   ss      2.375    125    1.321                  0.954                       0.788                        0.954
   ss      2.625    -40    1.305                  1.031                       0.828                        1.031
   ss      2.625    125    1.564                  1.069                       0.761                        1.069
   ======  =======  =====  =====================  ==========================  ===========================  ===========================

In the idle half, the tail node floats up to 1.564 V and the cascode passes about VCAS less a threshold to its source, so the off select switch holds 0.93 to 1.07 V and is the idle half's most stressed NMOS. Its idle clock transistor has the largest VCE, at most 0.907 V (``headroom/split/tt/2.625/-40/clk-high/si-on``). Both stay far inside their limits. The device-limit bench judges the same devices in the cell with EN high and low (``limits_sf_sdff_1``, the ``idle_`` figures).

The switch drop is checked by a second run. ``headroom/switch-check`` drives the select switch alone at the current and source voltage of ``headroom/split/ss/2.375/-40/clk-high/d-on``, and its drop of 35.93 mV agrees with the 35.93 mV in the tree to better than 0.01 %. The study stops if the two differ by more than 2 %, so a drop counted twice, taken across the wrong device or with its sign reversed is caught.

Comparison with the plan
------------------------

.. table:: The plan's latch table against the study, plan values in parentheses (schematic latch tree, runs headroom/latch/tt/2.5/T/clk-high)

   =====  ====================  =================  =============  ===================
   T (C)  level-1 emitters (V)  level-2 bases (V)  stack top (V)  off level-2 VCE (V)
   =====  ====================  =================  =============  ===================
   -40    1.599 (1.60)          1.628 (1.60)       0.728 (0.72)   1.171 (1.18)
   27     1.652 (1.65)          1.687 (1.66)       0.840 (0.83)   1.112 (1.12)
   125    1.739 (1.74)          1.781 (1.76)       1.020 (1.01)   1.018 (1.03)
   =====  ====================  =================  =============  ===================

The level-1 emitters reproduce the plan's table to within 2 mV, and the top of the stack and the off level-2 VCE to within 12 mV. The level-2 bases are 21 to 28 mV higher than in the plan, because the study's followers carry 208 to 209 uA at these points and the plan took the follower's VBE equal to the pair's. The review's figure for the top of the stack at -40 C, 2.375 V and the wcs models is reproduced, at 0.595 V (``headroom/latch/ss/2.375/-40/clk-high``). Its remaining margin is not. By the model's VDSsat, the cascode and the mirror need 0.246 V and 0.306 V there, together 0.551 V rather than the 0.40 V the plan assumed. That leaves 43 mV instead of 0.19 V, and the mirror itself is 26 mV short of its VDSsat.

Findings
--------

The study leaves these limits missed or figures corrected. None of them was fixed here.

- The swing lower bound is 257.3 mV at ss and 252.3 mV at tt (``headroom/switch/ss/125`` and ``headroom/switch/tt/125``). The specification's 258 mV covers it, and the plan's 250 mV did not.
- The tail mirror is out of saturation by the model's VDSsat in many runs, down to -112 mV in sf_buf_1 (``headroom/buffer/ss/2.375/150``) and -143 mV in the latch tree (``headroom/latch/ss/2.375/150/clk-high``). At 2.375 V it falls short in the latch tree at every temperature, by 5 mV at tt and 26 mV at ss even at -40 C, and in sf_buf_1 from 27 C at ss (-25 mV) and from 125 C at tt. At 2.625 V it falls short from 125 C (sf_buf_1 at ss -12 mV, the latch tree -16 mV at tt and -42 mV at ss). The follower sinks' mirrors fall short at 2.375 V from 27 C at ss and from 125 C at tt, down to -72 mV at 125 C and -90 mV at 150 C. The cause is visible in the node tables. VCAS is the divider tap at 9/19 of VCC (1.125 V at 2.375 V and 1.243 V at 2.625 V) rather than the fixed 1.2 V of the plan, and the mirror's VDSsat grows from about 0.31 V at -40 C to about 0.51 V at 150 C as VBIAS rises. The tail current follows VCC as a result, from 425 to 552 uA in the latch tree, although the swing stays inside the band in every run.
- The stack margin of the latch tree is 28 to 43 mV at 2.375 V and -40 C, not the 0.19 V of the plan.
- The select switch of the split tree takes 36 to 79 mV more from the stack. Its stack margin is -7 mV at tt, 2.375 V and -40 C (``headroom/split/tt/2.375/-40/clk-high/d-on``) and 11 mV at ss there, and its mirror margin reaches -162 mV at ss, 2.375 V and 125 C, where the master's swing is 257.9 mV, under the band.
- The plan's first-simulation VBE is 2.4 to 3.2 mV lower than the study's, and its 99:1 figures are confirmed.

What was not run
----------------

- The ff corner, and the tt and ss corners at VCC = 2.5 V except for the latch tree at tt.
- Any tree with EN low or a disabled stack. The off state is left to the device-limit bench.
- Extracted latches and flip-flops. sf_lat_1 and sf_dff_1 are drawn now, but the two-level figures still come from the schematic latch tree. It has the devices and sizes of the sf_lat_1 schematic, without its wiring or EN switches. The sf_buf_1 extraction holds capacitance only, which does not change a DC operating point.
- The split tree at 27 and 150 C, and the split trees of sf_edff_1 and of the reset and set flops, which are not drawn yet. The split tree of sf_sdff_1 is run from its schematic only, with its selects held. A select changing while CLK is high is left to the select-skew bench (``doc/select_skew.rst``).
- sf_efdrv_1 driving sf_buf_1, which the design review asks for. The cell is not drawn yet.
- Transient runs, mismatch and statistical models. Every figure is a DC operating point or a DC sweep with the corner models.
- Model validity. The HBT model card is stated for -40 to 125 C and for VCE from 0.4 V, so the 150 C figures and the saturation points are extrapolations.
