Headroom and swing
==================

A slipflop latch stacks its devices between VCC and VEE in this order: the rppd loads, the level-1 data and hold pairs, the level-2 clock pair, and the tail stack of a cascode sg13_lv_nmos on VCAS over a mirror on VBIAS. The level-2 bases are driven one VBE below the CML levels by emitter followers, each with a cascode and mirror sink of its own. Between -40 and 125 C and at both supply limits, every HBT must stay out of saturation and below its VCE rating, and every NMOS of a stack should stay in saturation. This chapter gives the figures from the kit's models that set the swing band and the margin at each level, and compares them with the plan's first simulation.

Every figure below comes from a run of ``characterize/headroom.py`` and names that run (for example ``headroom/vbe/tt/-40``). Each table title also says which circuit the numbers came from: a single device, the extracted sf_buf_1 or the schematic latch tree. ``doc/headroom_data.csv`` holds every figure with its run, source, limit, margin and status. The deck and the ngspice output of a run stay in its run folder, ``build/headroom/`` followed by the run name.

Running the study
-----------------

Run the study from the repository root:

.. code-block:: sh

   python3 -m characterize.headroom --workers 6

The script first runs ``signoff extract signoff/slipflop.toml sf_buf_1``, so the sf_buf_1 figures belong to the layout in ``build/gds``. Use ``--no-extract`` to keep the netlist that is already in ``build/extracted``. It then spreads 80 ngspice runs over the workers through the runner in ``characterize/ngspice.py``, one ngspice at a time in each worker and one thread in each ngspice. A run that fails stops the study with the run's name and nothing is written. A run fails when ngspice is missing, exits with a non-zero code, prints an error or fatal line, reports a failed measure, leaves a figure out or prints it as something other than a finite number, or is still running after its time-out (120 s by default, ``--timeout``). Two messages are expected and are not errors: the rppd model's "greater than specified by vmax" warnings at high temperature, and the VBIC model's note that its temperature limiting function received NaN, which ngspice prints once, before the analysis, for every deck with an npn13G2.

On this 8-core machine, shared with other work, the study took 11 s on 6 workers including about 2 s of extraction, 8 to 9 s on 6 workers without the extraction, and 38 to 40 s on one worker. The figures were identical on one worker and on six. The figures in this chapter were made from the inputs below. The first lines of the CSV file record the same digests.

.. list-table:: Inputs of the run reported here
   :header-rows: 1

   * - input
     - file
     - sha256 (first 16 digits)
   * - extracted sf_buf_1
     - ``build/extracted/sf_buf_1.spice``
     - a122741e5e6453d8
   * - sf_bias schematic
     - ``cells/sf_bias.cdl``
     - 79cbb6d0ac03b8e0
   * - latch tree
     - ``characterize/latch_tree.sp``
     - 552f612879085ac7

sf_bias sets VBIAS and VCAS for every tree, so a change to it moves the tail current, VCAS and every stack margin below. Rerun the study after such a change and update this chapter.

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

CORNER is ``tt`` (mos_tt, hbt_typ, res_typ, cap_typ) or ``ss`` (mos_ss, hbt_wcs, res_wcs, cap_wcs). T is -40, 27, 125 or 150 C, and VCC is 2.375 or 2.625 V. PHASE is ``clk-high`` (data pair conducting) or ``clk-low`` (hold pair conducting). The latch tree also runs at tt and VCC = 2.5 V, for comparison with the plan.

The latch tree is a schematic written for this study. Its level-1 data pair and hold pair share one pair of rppd loads (w = 1 um, l = 2 um, as in the cells). The level-2 clock pair sits under them, and its bases are driven through two npn13G2 emitter followers. The tail is a cascode (w = 8 um, l = 0.13 um, ng = 4) on VCAS over a mirror (w = 8 um, l = 0.5 um, ng = 4) on VBIAS. Each follower sink is a cascode (w = 4 um, l = 0.13 um, ng = 2) over a mirror (w = 4 um, l = 0.5 um, ng = 2), which makes about half the tail current. The hold pair's bases are driven at the held CML levels instead of from the outputs, so the operating point is unique. The tree has no EN switch and no select switch.

The margins are defined as follows. Voltages are taken at the device terminals.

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
     - cascode drain voltage less the sum of the cascode's and the mirror's VDSsat
     - at least 0
   * - cascode margin
     - cascode VDS less its VDSsat
     - at least 0
   * - mirror margin
     - mirror VDS less its VDSsat
     - at least 0
   * - swing
     - difference of the two output voltages
     - 250 mV to 350 mV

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

   =============================================  ==========  =========  ========================================
   bound                                          study (mV)  plan (mV)  from
   =============================================  ==========  =========  ========================================
   lower, 1.4 times the 99:1 input at 125 C, ss   257.3       250        headroom/switch/ss/125
   lower, the same at tt                          252.3       250        headroom/switch/tt/125
   lower at 150 C (stretch), ss                   273.0       none       headroom/switch/ss/150
   upper, least saturation VBC from -40 to 125 C  478         350        headroom/saturation/tt/125
   upper, with the 0.4 V device limit             400         350        headroom/saturation/tt/125 and the limit
   =============================================  ==========  =========  ========================================

The lower bound misses the plan. 1.4 times the 99:1 input at 125 C is 257.3 mV at ss and 252.3 mV at tt, so the plan's 250 mV lower bound is 7.3 mV too low at ss and 2.3 mV too low at tt. At 150 C the same rule gives 273.0 mV. The upper bound of 350 mV holds. It leaves 50 mV to the 0.4 V device limit and 128 mV to the saturation VBC of 0.478 V at 125 C. No design was changed for this study, so the swing of the cells was not adjusted to the corrected bound.

The measured swings lie from 267 to 310 mV in sf_buf_1 and from 258 to 307 mV in the latch tree over every run, inside the plan's band. The least swing from -40 to 125 C is 260 mV (``headroom/latch/ss/2.375/125/clk-high``, schematic latch tree), 2.6 mV above the corrected lower bound. At 150 C and 2.375 V the swings of 258 to 271 mV are below the 273 mV that the rule gives there.

Headroom in sf_buf_1
--------------------

sf_buf_1 has one HBT level, so its emitter node is also the top of its tail stack.

.. table:: Nodes of sf_buf_1 (extracted sf_buf_1, runs headroom/buffer/CORNER/VCC/T)

   ======  =======  =====  =========  ========  =========  ==========  =======================  ==============  ==================  =================
   corner  VCC (V)  T (C)  VBIAS (V)  VCAS (V)  tail (uA)  swing (mV)  emitters, stack top (V)  mirror VDS (V)  cascode VDSsat (V)  mirror VDSsat (V)
   ======  =======  =====  =========  ========  =========  ==========  =======================  ==============  ==================  =================
   tt      2.375    -40    0.714      1.118     477        278         1.477                    0.347           0.235               0.309
   tt      2.375    27     0.739      1.117     475        277         1.531                    0.376           0.243               0.366
   tt      2.375    125    0.793      1.117     466        273         1.618                    0.416           0.267               0.468
   tt      2.375    150    0.808      1.117     462        271         1.642                    0.426           0.274               0.497
   tt      2.625    -40    0.729      1.235     533        310         1.723                    0.445           0.243               0.319
   tt      2.625    27     0.757      1.235     531        309         1.776                    0.473           0.250               0.378
   tt      2.625    125    0.815      1.235     523        306         1.862                    0.511           0.274               0.483
   tt      2.625    150    0.831      1.235     519        305         1.885                    0.520           0.282               0.512
   ss      2.375    -40    0.758      1.117     435        276         1.470                    0.313           0.221               0.300
   ss      2.375    27     0.781      1.117     432        274         1.524                    0.338           0.229               0.356
   ss      2.375    125    0.832      1.117     422        269         1.609                    0.375           0.252               0.457
   ss      2.375    150    0.847      1.117     418        267         1.633                    0.385           0.260               0.485
   ss      2.625    -40    0.772      1.235     487        308         1.716                    0.410           0.229               0.309
   ss      2.625    27     0.798      1.235     485        307         1.768                    0.435           0.236               0.367
   ss      2.625    125    0.852      1.234     477        304         1.853                    0.469           0.260               0.470
   ss      2.625    150    0.867      1.234     473        302         1.876                    0.478           0.268               0.499
   ======  =======  =====  =========  ========  =========  ==========  =======================  ==============  ==================  =================

.. table:: Margins of sf_buf_1 (extracted sf_buf_1, runs headroom/buffer/CORNER/VCC/T)

   ======  =======  =====  ========  ===============  =================  ===================  ==================  ===============  ====================
   corner  VCC (V)  T (C)  VBC (mV)  VBC margin (mV)  stack margin (mV)  cascode margin (mV)  mirror margin (mV)  largest VCE (V)  largest NMOS VDS (V)
   ======  =======  =====  ========  ===============  =================  ===================  ==================  ===============  ====================
   tt      2.375    -40    278       122              933                894                  38                  0.898            1.130
   tt      2.375    27     277       123              922                912                  10                  0.844            1.155
   tt      2.375    125    273       127              883                936                  -53                 0.757            1.202
   tt      2.375    150    272       128              871                942                  -71                 0.733            1.216
   tt      2.625    -40    310       90               1161               1035                 126                 0.902            1.278
   tt      2.625    27     309       90               1148               1053                 95                  0.849            1.303
   tt      2.625    125    307       93               1105               1077                 28                  0.763            1.351
   tt      2.625    150    305       95               1091               1083                 8                   0.740            1.365
   ss      2.375    -40    276       124              949                936                  13                  0.905            1.157
   ss      2.375    27     274       126              938                956                  -18                 0.851            1.185
   ss      2.375    125    269       131              900                982                  -82                 0.766            1.234
   ss      2.375    150    267       133              888                988                  -100                0.742            1.248
   ss      2.625    -40    308       92               1178               1076                 101                 0.909            1.305
   ss      2.625    27     307       93               1165               1097                 68                  0.857            1.334
   ss      2.625    125    304       96               1122               1124                 -1                  0.772            1.384
   ss      2.625    150    302       98               1109               1130                 -20                 0.749            1.397
   ======  =======  =====  ========  ===============  =================  ===================  ==================  ===============  ====================

Every HBT limit is met. The forward VBC stays at least 89.6 mV below 0.4 V (``headroom/buffer/tt/2.625/-40``), the largest VCE is 0.909 V (``headroom/buffer/ss/2.625/-40``, the off input transistor), and the largest NMOS VDS is 1.397 V on the cascode (``headroom/buffer/ss/2.625/150``), 253 mV below 1.65 V. The stack margin is 0.87 V or more, because the input pair's emitters sit one VBE below VCC. The mirror margin is negative in 7 of the 16 runs, as low as -100 mV (``headroom/buffer/ss/2.375/150``) and -82 mV within the band temperatures (``headroom/buffer/ss/2.375/125``). See the findings below.

Headroom in the latch tree
--------------------------

The clock-low runs give the same node voltages and level margins as the clock-high runs to within 0.2 mV, because the tree is symmetric. The first table therefore shows the clock-high runs. The follower-sink margin in the second table is the least over both sinks and both phases.

.. table:: Nodes of the latch tree with the clock high (schematic latch tree, runs headroom/latch/CORNER/VCC/T/clk-high)

   ======  =======  =====  ====================  =================  ===============================  =========  ====================  ==========
   corner  VCC (V)  T (C)  level-1 emitters (V)  level-2 bases (V)  level-2 emitters, stack top (V)  tail (uA)  follower, least (uA)  swing (mV)
   ======  =======  =====  ====================  =================  ===============================  =========  ====================  ==========
   tt      2.375    -40    1.478                 1.500              0.603                            468        238                   272
   tt      2.375    27     1.532                 1.558              0.716                            464        236                   270
   tt      2.375    125    1.620                 1.651              0.896                            454        231                   265
   tt      2.375    150    1.643                 1.676              0.945                            450        230                   264
   tt      2.625    -40    1.723                 1.746              0.846                            527        266                   307
   tt      2.625    27     1.777                 1.804              0.957                            525        265                   305
   tt      2.625    125    1.863                 1.896              1.135                            516        261                   302
   tt      2.625    150    1.886                 1.921              1.183                            513        259                   300
   ss      2.375    -40    1.471                 1.494              0.591                            426        217                   269
   ss      2.375    27     1.525                 1.551              0.702                            421        215                   266
   ss      2.375    125    1.611                 1.643              0.880                            410        209                   260
   ss      2.375    150    1.635                 1.668              0.928                            406        208                   258
   ss      2.625    -40    1.716                 1.741              0.833                            482        243                   305
   ss      2.625    27     1.769                 1.797              0.942                            479        242                   303
   ss      2.625    125    1.854                 1.887              1.117                            469        237                   298
   ss      2.625    150    1.877                 1.912              1.165                            466        236                   296
   tt      2.5      -40    1.600                 1.623              0.725                            498        252                   290
   tt      2.5      27     1.654                 1.681              0.836                            495        251                   288
   tt      2.5      125    1.741                 1.773              1.015                            486        246                   284
   tt      2.5      150    1.765                 1.798              1.064                            482        245                   283
   ======  =======  =====  ====================  =================  ===============================  =========  ====================  ==========

.. table:: Margins of the latch tree (schematic latch tree, runs headroom/latch/CORNER/VCC/T/clk-high, follower sinks over both phases)

   ======  =======  =====  =======================  =======================  =================  ===================  ==================  ================================  ===============  ====================
   corner  VCC (V)  T (C)  level-1 VBC margin (mV)  level-2 VBC margin (mV)  stack margin (mV)  cascode margin (mV)  mirror margin (mV)  follower-sink mirror margin (mV)  largest VCE (V)  largest NMOS VDS (V)
   ======  =======  =====  =======================  =======================  =================  ===================  ==================  ================================  ===============  ====================
   tt      2.375    -40    128                      378                      35                 35                   0                   30                                1.175            1.151
   tt      2.375    27     130                      374                      86                 111                  -26                 1                                 1.116            1.180
   tt      2.375    125    135                      369                      143                229                  -87                 -64                               1.023            1.234
   tt      2.375    150    136                      367                      156                261                  -104                -82                               0.997            1.249
   tt      2.625    -40    93                       377                      263                171                  92                  117                               1.178            1.301
   tt      2.625    27     94                       373                      309                247                  62                  86                                1.120            1.330
   tt      2.625    125    98                       367                      360                365                  -5                  17                                1.028            1.384
   tt      2.625    150    100                      365                      371                396                  -25                 -3                                1.003            1.400
   ss      2.375    -40    131                      377                      50                 70                   -21                 5                                 1.180            1.180
   ss      2.375    27     134                      374                      98                 149                  -51                 -27                               1.123            1.212
   ss      2.375    125    140                      368                      154                267                  -114                -92                               1.031            1.267
   ss      2.375    150    142                      367                      167                298                  -131                -111                              1.006            1.282
   ss      2.625    -40    95                       376                      277                207                  70                  94                                1.183            1.330
   ss      2.625    27     97                       372                      322                285                  37                  59                                1.127            1.362
   ss      2.625    125    102                      366                      371                403                  -32                 -11                               1.036            1.417
   ss      2.625    150    104                      365                      382                434                  -51                 -31                               1.012            1.433
   tt      2.5      -40    110                      377                      149                103                  47                  73                                1.176            1.226
   tt      2.5      27     112                      374                      197                179                  18                  43                                1.118            1.255
   tt      2.5      125    116                      368                      251                297                  -46                 -23                               1.025            1.309
   tt      2.5      150    117                      366                      263                328                  -65                 -43                               1.000            1.325
   ======  =======  =====  =======================  =======================  =================  ===================  ==================  ================================  ===============  ====================

The level-1 forward VBC equals the swing and stays at least 93 mV below 0.4 V (``headroom/latch/tt/2.625/-40/clk-high``). The level-2 forward VBC is only 22 to 35 mV, which leaves at least 365 mV of margin. It is small because the followers run at about half the tail current and so have a smaller VBE than the level-1 pair. The largest VCE is 1.183 V (``headroom/latch/ss/2.625/-40/clk-high``), 217 mV below 1.4 V. It belongs to the follower on the low clock input, and the off level-2 transistor is within 1.2 mV of it in every run. Its collector node floats about half a volt below VCC, where the off pair's leakage and the simulator's gmin set it. The largest NMOS VDS is 1.433 V on the follower cascode (``headroom/latch/ss/2.625/150/clk-high``), 217 mV below 1.65 V.

The stack margin is positive in every run. The least is 35 mV at tt, 2.375 V and -40 C (``headroom/latch/tt/2.375/-40/clk-high``). The mirror margin is negative in 11 of the 16 runs at the supply limits, as low as -131 mV (``headroom/latch/ss/2.375/150/clk-high``) and -114 mV within the band temperatures (``headroom/latch/ss/2.375/125/clk-high``). The follower sinks' mirrors fall short in the same way, down to -111 mV.

Comparison with the plan
------------------------

.. table:: The plan's latch table against the study, plan values in parentheses (schematic latch tree, runs headroom/latch/tt/2.5/T/clk-high)

   =====  ====================  =================  =============  ===================
   T (C)  level-1 emitters (V)  level-2 bases (V)  stack top (V)  off level-2 VCE (V)
   =====  ====================  =================  =============  ===================
   -40    1.600 (1.60)          1.623 (1.60)       0.725 (0.72)   1.176 (1.18)
   27     1.654 (1.65)          1.681 (1.66)       0.836 (0.83)   1.118 (1.12)
   125    1.741 (1.74)          1.773 (1.76)       1.015 (1.01)   1.025 (1.03)
   =====  ====================  =================  =============  ===================

The level-1 emitters and the largest VCE reproduce the plan's table to within 5 mV, and the top of the stack to within 7 mV. The level-2 bases are 13 to 23 mV higher than in the plan, because the study's followers carry 246 to 252 uA at these points and the plan took the follower's VBE equal to the pair's. The review's figure for the top of the stack at -40 C, 2.375 V and the wcs models is reproduced, at 0.591 V (``headroom/latch/ss/2.375/-40/clk-high``). Its remaining margin is not. By the model's VDSsat, the cascode and the mirror need 0.242 V and 0.300 V there, together 0.542 V rather than the 0.40 V the plan assumed. That leaves 50 mV instead of 0.19 V, and the mirror itself is 21 mV short of its VDSsat.

Findings
--------

The study leaves these limits missed or figures corrected. None of them was fixed here.

- The swing lower bound is 257.3 mV at ss and 252.3 mV at tt (``headroom/switch/ss/125`` and ``headroom/switch/tt/125``), above the plan's 250 mV.
- The tail mirror is out of saturation by the model's VDSsat in many runs, down to -100 mV in sf_buf_1 (``headroom/buffer/ss/2.375/150``) and -131 mV in the latch tree (``headroom/latch/ss/2.375/150/clk-high``). Even at 27 C it falls short at 2.375 V in the latch tree, by 26 mV at tt and 51 mV at ss. The cause is visible in the node tables. VCAS is a divider tap of VCC (1.117 V at 2.375 V and 1.235 V at 2.625 V) rather than the fixed 1.2 V of the plan, and the mirror's VDSsat grows from about 0.30 V at -40 C to about 0.50 V at 150 C as VBIAS rises. The tail current follows VCC as a result, from 406 to 527 uA in the latch tree, although the swing stays inside the band in every run.
- The stack margin of the latch tree is 35 to 50 mV at 2.375 V and -40 C, not the 0.19 V of the plan.
- The plan's first-simulation VBE is 2.4 to 3.2 mV lower than the study's, and its 99:1 figures are confirmed.

What was not run
----------------

- The ff corner, and the tt and ss corners at VCC = 2.5 V except for the latch tree at tt.
- Any tree with EN low or a disabled stack. The off state is left to the device-limit bench.
- Extracted latches and flip-flops. Only sf_buf_1 and sf_bias are drawn, so the two-level figures come from a schematic with no wiring. The sf_buf_1 extraction holds capacitance only, which does not change a DC operating point.
- A stack with a select switch, as in the split trees of sf_sdff_1 and sf_edff_1. The extra device takes more of the stack margin.
- sf_efdrv_1 driving sf_buf_1, which the design review asks for. The cell is not drawn yet.
- Transient runs, mismatch and statistical models. Every figure is a DC operating point or a DC sweep with the corner models.
- Model validity. The HBT model card is stated for -40 to 125 C and for VCE from 0.4 V, so the 150 C figures and the saturation points are extrapolations.
