Sign-off
========

The library is signed off by the ``signoff`` command, run from the repository root as ``make`` does it:

.. code-block:: shell

   make            # build the GDS and LEF of every cell, then run signoff
   signoff run signoff/slipflop.toml --only drc,lvs   # some checks, while you work

``signoff/slipflop.toml`` names the cells with their layout, CDL, LEF and Verilog. It includes ``signoff/slipflop.limits.toml``, which holds the specification: the corners, the benches and their rows. The last line of a run is the verdict. Only ``SIGNOFF PASS`` is signed off.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - res, cap, hbt
     - VCC
     - temperature
   * - tt
     - tt
     - typical
     - 2.5 V
     - 27 C
   * - ss
     - ss
     - wcs
     - 2.375 V
     - 125 C
   * - ff
     - ff
     - bcs
     - 2.625 V
     - 125 C

Bench rows add their own temperatures and supplies with ``at``, so every row runs at -40, 27 and 125 C and at 2.375 and 2.625 V at each corner. The swing band and VCAS are specified at tt and ss, so those rows leave out ff with that reason. The device limits and the disabled current run at all three corners.

How the cells are judged
------------------------

CML pins are described to signoff by their levels. Inputs are driven at VCC and VCC - 0.30 V. An output reads 0 at or below VCC - 0.25 V and 1 at or above VCC - 0.05 V, so an output that does not switch fails the logic check. The swing rows below hold the band itself. True and complement inputs switch together (``legal = "A ^ A_N"``). EN is held at 1.2 V and EN_N at 0 V as bias pins, so they take part in no function. VBIAS and VCAS come from a fixture that instantiates sf_bias, so every cell is judged with the real reference.

sf_bias has no logic. Its bench, ``benches/sf_bias.sp``, hangs one reference tree (an rppd load, the cascode and the mirror of the cells) on VBIAS and VCAS and prints the drop across the load (``swing``), the tree current (``itail``), VBIAS, VCAS and the supply current. It also ramps VCC from 0 V in 100 ns and prints the swing after 2 us (``startup_swing``), so a reference that does not start reads low.

Liberty and Verilog
-------------------

``characterize/liberty.py`` characterises the extracted netlists of sf_buf_1, sf_lat_1 and sf_dff_1 in ngspice at tt, ss and ff and writes ``lib/slipflop_CORNER.lib``. Delay thresholds are 50 % and slew thresholds 20 % and 80 %, as shares of each pin's own swing (VCC - 0.30 V to VCC at an input, the settled levels before and after the edge at an output), because a CML pair switches where true and complement cross. ``characterize/verilog.py`` writes the Verilog models from the tt Liberty, with specify delays, setup and hold from its tables. signoff re-simulates every arc, and the rebuilt check compares the committed Liberty and Verilog with fresh ones. The delay and slew tables have 8 input slews (3 to 60 ps) and 6 loads (1 to 60 fF). The characteriser also runs every point midway between grid points and fails if a timer's reading there misses ngspice by more than 5 % and 2 ps, at every corner. A coarser slew index was tried and missed that check at ss (a fall transition of sf_buf_1 at 24.5 ps and 20 fF read 19.8 ps against 17.3 ps), so the slew index keeps its 8 points. Setup and hold are searched to 0.5 ps at 10 and 40 ps of data and clock slew. A setup or hold is the offset at which clock-to-Q (D-to-Q for the latch's setup) is 10 % longer than with the data 60 ps clear of the clock edge, except the latch's hold, which is the offset at which the held output dips by 20 % of its swing more than the clock edge alone dips it.

The energy of an input edge that leaves the outputs as they are (a clock edge that finds D equal to Q, a data edge into a closed latch) is the supply energy over 3 ns after the edge, beyond the static power before and after it. The edge follows the opposite edge of the same pin by 2 ns, as it would on a toggling clock. Such an edge moves current between trees, whose HBTs then warm or cool, so the supply current settles only after about a nanosecond, and how far it moves depends on how long the state before the edge had lasted. The characteriser fails if the current still moves by more than 0.2 uA in the last nanosecond of the window. This energy hardly depends on slew, so it is taken at 3 and 60 ps only. An earlier revision took it over 300 ps from a cell at rest, before the current had settled, and gave -4.8 fJ for the latch's clock edges (rise plus fall) where signoff's own runs gave -1.2 fJ. Taken from rest over 3 ns it gave -4.1 fJ for the latch and -6.0 fJ for the flip-flop, against signoff's -1.2 and -1.7 fJ. The present definition gives -1.3 fJ and -1.7 fJ at tt in the Liberty files of this revision (``make lib``, 2026-12-21), and signoff's arcs check passes every energy item.

The ff corner has a Liberty of its own because signoff judges every cell at every corner of the configuration, and a block's hold analysis needs it.

Every pin of a cell's schematic and LEF is in its Liberty and its model, so a block keeps its bias nets through link. VCC and VEE are ``pg_pin`` groups on a ``voltage_map``. VBIAS and VCAS are inputs of the logic cells and outputs of sf_bias, which has no function and no arcs. The capacitance of VBIAS and VCAS is the charge that a 20 mV step on a source in series with the pin draws within 10 ns, while sf_bias holds the net, so it counts the cell's own gates only. The mirror gates charge through the EN switch, which is barely on at the VBIAS level, and keep taking charge long after 10 ns (a time constant near 50 ns in sf_dff_1 at ss). That slow part is left out, so VBIAS of sf_buf_1 reads 53 fF at tt and 20 fF at ss. The models take the kit's convention and have no supply ports, except when ``USE_POWER_PINS`` is defined, as it is for a power-aware netlist. The model of sf_bias leaves VBIAS and VCAS undriven.

Benches
-------

``characterize/benches.py`` is run by signoff as a command, once for each cell, kind, corner and point. It builds the copies of the cell that the bench needs, one for every state, from the hand-written schematic, on signoff's netlist of the cell. The copies that hold no stored bit are placed side by side in one deck, so the models are loaded once and one DC operating point serves them all. Each copy has its own VCC source, and one sf_bias from ``build/extracted`` drives VBIAS and VCAS of every copy as the reference. The cells draw only gate and leakage current from VBIAS and VCAS, so a shared reference gives each copy the operating point that a reference of its own would. The bench prints each copy's figures on a comment line and then the worst of every figure over the copies, which is what the rows judge.

A copy that holds a stored bit (a latch with CLK low, a flip-flop's master or slave) must start from that bit held by ``.ic``, because a DC operating point of a latch in hold can settle on its unstable balance point. Such a copy runs a 300 ps transient from the held bits in a deck of its own. The initial operating point of a transient with many held copies needed true gmin stepping and took several times longer than the same copies one deck each (91 s against about 16 s for the 18 swing copies of sf_lat_1), so these copies are not combined.

Every bench deck skips the direct Newton attempt of the operating point (``.option noopiter``) and starts with gmin stepping. On one swing copy of sf_lat_1 that halved the run time and left the figures unchanged.

.. list-table::
   :header-rows: 1

   * - bench
     - copies
     - figures and rows
   * - ``swing_CELL``
     - every state, enabled, once with the cell's VEE 10 mV below sf_bias's ground, once at it and once 10 mV above
     - least and greatest swing (258 to 350 mV) and tree current (403 to 600 uA), a stretch row at 150 C, the flip-flop's power (4 mW at 2.5 V)
   * - ``limits_CELL``
     - every state, enabled and disabled; for sf_bias, the reference itself
     - worst npn13G2 VCE (1.4 V), forward VBC (0.4 V) and collector current (3 mA), worst sg13_lv_nmos VGS, VGD and VDS (1.65 V)
   * - ``disabled_CELL``
     - every input state with EN low and EN_N high
     - the cell's own VCC current, at most 1 uA at 125 C

The VEE offsets are the block's 10 mV drop budget. A cell whose VEE sits 10 mV above sf_bias's gets about 5 % less tail current, so every swing row, the stretch row and the power row hold at all three offsets. Each set of copies sits on its own VEE node. A header that sets ``vee_offset`` itself runs that one offset instead, as the temperature study, the toggle bench's tree-current check and the cross-check do.

You can run a bench the older way, one deck for each copy with the direct Newton attempt, with ``--apart``. Both ways must print the same figures, to within 1 mV of device voltage, 0.1 uA of collector current, 0.1 mV of swing, 0.1 uA of tree or disabled current and 0.25 uW of power. ``python -m characterize.benches compare`` runs one point of each kind for sf_buf_1 and sf_lat_1 both ways on the extracted netlists and fails if any figure differs by more. It takes one to two minutes on two workers, so it is not part of the unit tests.

The faults check plants ``tests/faults/vce_bias.patch`` in a copy. It moves one rppd unit of sf_bias from the VBIAS feed to the error pair's tail, which lifts one collector so that its VCE passes 1.4 V at -40 C only, and the hbt_vce_max_sf_bias row must fail. It also plants ``tests/faults/latch_tail_contact.patch``, which leaves out the Metal1 that joins the source columns of every latch tree's tail mirror to VEE (the tree of sf_lat_1 and both trees of sf_dff_1), and the lvs item of sf_lat_1 must fail.

Speed and area of sf_dff_1
~~~~~~~~~~~~~~~~~~~~~~~~~~

The speed and area targets of sf_dff_1 are specification rows at tt, 27 C and 2.5 V only, because the targets are set there. The bench ``speed_sf_dff_1`` runs ``python3 -m characterize.goals sf_dff_1`` once at that point. It takes signoff's models and signoff's netlist of the cell, so the rows judge what signoff extracted or a planted fault changed, and sf_bias from ``build/extracted`` drives VBIAS and VCAS as in the other benches.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - sign-off run on the two-row layout
   * - clock_to_q_sf_dff_1
     - ``clock_to_q_ps``, the characteriser's own clock-to-Q runs at its nominal 10 ps CLK slew and 10 fF on Q and Q_N, with its thresholds, waveforms and sf_bias fixture, the larger of rise and fall over both outputs
     - at most 24 ps
     - 21.10 ps (on one HBT row 38.14 ps)
   * - divide_sf_dff_1
     - ``divide_ghz``, the highest clock at which the cell wired as a divide-by-two toggles cleanly in every judged cycle, with any swing
     - at least 30 GHz
     - 37.82 GHz (on one row 25.26 GHz)
   * - full_swing_toggle_sf_dff_1
     - ``full_swing_toggle_ghz``, the highest clock at which every judged cycle also reaches 258 mV
     - none, a stretch row that is only reported
     - 15.93 GHz (on one row 10.04 GHz)
   * - area_sf_dff_1
     - ``sf_dff_1.area_um2``, the area that signoff's spec check takes from the layout
     - at most 1200 um2
     - 1045.44 um2 (on one row 1702.08 um2)

The divider, its load and its judge are those of the Toggle rate page. Both searches start at 2 GHz, which must pass, and at 80 GHz, which must fail, so a divider that still works at the top of the range fails the bench instead of reporting 80 GHz. The two searches share the runs at both ends and at the first midpoint. They halve the range 6 times for the divide rate and 5 times for the full-swing rate, where the toggle table halves it 8 times, so the bench needs 12 divider runs. Each figure is the highest frequency that passed and reads low by less than one bracket, which is 5.9 % for the divide rate and 12.2 % for the full-swing rate. On the one-row layout the toggle table gave 25.63 and 10.79 GHz at tt against the bench's 25.26 and 10.04 GHz. The bench runs one ngspice at a time. On the one-row layout it took 169 s (156 s of ngspice processor time) in ``signoff run signoff/slipflop.toml --only spec -j 2`` on a loaded machine, 206 s when run by hand and 226 s under a trial configuration that held only these rows. The figures of the two-row layout come from the whole ``signoff run signoff/slipflop.toml`` of this revision. Nearly all of it goes to the divider runs of 14 to 19 s each. The spec times under Run time and the CI budget were taken before this bench was added.

Note that signoff's spec check takes a cell's area from its bounding box, which includes the 0.6 um by which each Metal1 rail overhangs the 20.58 um row. Its lvs check and the LEF give the boundary's 987.8 um2 for sf_dff_1. The row therefore asks for about 6 % less boundary area than 1200 um2.

On one HBT row the clock-to-Q, divide and area rows were not met. On the two-row layout all three are met, and their pending rows were removed.

Run time and the CI budget
--------------------------

The whole ``.ci/run`` must end within 60 minutes once the first release is built, and the project aims at 45 minutes on an 8-core machine. ``.ci/run`` prints the time of each of its stages at the end. The table gives the stages of a clean clone of commit bea4a7a under ``.ci/run``, started at 23:22 UTC on 2026-12-21 with an empty HOME, on a machine that ran nothing else of note.

.. list-table:: Stage times of this revision (8 cores)
   :header-rows: 1

   * - stage
     - time
     - run and note
   * - unit tests
     - 65 s
     - ``make test``, 1010 tests and one expected failure
   * - characterisation
     - 882 s
     - ``make lib`` on 8 workers, without sf_sdff_1: 87 rest runs, 507 decks with 2139 transients (about 600 s), then 96 setup and hold searches in 11 rounds (about 270 s)
   * - signoff
     - about 1590 s
     - ``signoff run signoff/slipflop.toml``; its checks run side by side, and spec (1551 s, with sf_sdff_1's benches and the speed bench of sf_dff_1) sets the time, with arcs 210 s, logic 90 s, routed 84 s, abutment 76 s and drc 23 s
   * - views and sign-off together
     - 2511 s
     - ``make all``: GDS, LEF, the routed block (about 35 s), extraction, characterisation, Verilog and signoff
   * - own checks
     - 546 s
     - ``make checks``: the review case, the cross-check, the bench comparison, the toggle table (about 350 s) and the temperature table at 27 and 125 C with its clock searches (about 175 s)
   * - whole run
     - 3122 s
     - 52 min 2 s

The previous table, from a clean clone of commit 6d50491 before sf_sdff_1, the fill and tap cells and the routed block, gave 44 min 33 s for the whole run, with characterisation 1212 s, signoff about 700 s (spec 679 s) and own checks 673 s. sf_sdff_1's benches have since more than doubled the spec group, and its characterisation, which ``make lib`` leaves out (``plan:lib:sf_sdff_1``), would not fit in what remains of the 60 minutes.

The revision before the compact floorplan ran the whole ``.ci/run`` in 37 min 13 s on a quiet machine: unit tests 72 s, views and sign-off 1631 s (characterisation 1003 s, signoff's arcs 596 s and spec 354 s side by side), own checks 530 s.

The review of the previous revision measured 32 min 3 s for the whole run, of which 21.5 minutes were characterisation on 6 workers (447 decks with 2733 transients and ten rounds of searches), 9.0 minutes signoff's arcs and 7.7 minutes its spec. Since then:

- the characteriser runs as many ngspice processes as the machine has cores,
- the delay tables lost the 4 fF load point (8 slews by 6 loads), which the check between grid points allows at every corner, while a coarser slew index failed it at ss,
- an input pin's own energy is taken at 2 slews instead of 8, because its run must be 5 ns long to settle,
- the bench copies without a stored bit share one deck, every bench skips ngspice's first direct Newton step, and the swing bench takes its three VEE offsets in one run, which cut the spec group from 33 min 48 s to 18 min 07 s on a loaded machine (two runs of ``signoff run ... --only spec -j 2``).

Projection for the first release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The characteriser's log gives its cost in processor seconds, which scale with the cells and pins. From the run above, a family of arcs (one related pin in one side state, both edges, every grid and midpoint at three corners) costs about 380 s in a cell of sf_buf_1's size, 670 s in a latch and 980 s in a flip-flop. A setup or hold search costs about 21 s at one corner, and a flip-flop or latch with one constrained data pin has 48 of them at three corners. Pin capacitance, input-pin energy and rest runs add about 200 to 600 s a cell.

.. list-table:: Projected characterisation of the first release, in processor seconds
   :header-rows: 1

   * - cell
     - arc families
     - searches at three corners
     - estimate
   * - sf_buf_1, sf_efdrv_1, sf_cmos2cml
     - 1 each
     - none
     - 500 each
   * - sf_xor2_1
     - 4 (A and B, each in two side states)
     - none
     - 2,500
   * - sf_lat_1
     - 2
     - 48
     - 2,700
   * - sf_dff_1
     - 1
     - 48
     - 2,600
   * - sf_sdff_1
     - 1
     - about 120 (D, SI and the SE pair)
     - 6,100
   * - sf_edff_1
     - 1
     - about 72 (D and the DE pair)
     - 4,600
   * - sf_dffr_1, sf_dffs_1
     - 2 each (CLK and the asynchronous pin)
     - about 72 each (D, recovery and removal)
     - 5,900 each
   * - total
     -
     -
     - about 32,000

The four new flip-flops are taken as 1.4 times sf_dff_1's netlist. On 8 cores that is about 67 minutes of characterisation. signoff's arcs check runs the cells and corners side by side, but each cell and corner is one chain of runs, and the longest chain sets the time: sf_dff_1 at ff took 1178 s on a loaded machine and about 860 s on a quiet one. A scan flop with three constrained pins will take longer. The first release therefore projects to about 100 minutes against the 45-minute aim, and the row ``plan:ci:budget`` on the pending list holds that. The steps not taken yet are:

- the compact floorplan of the central cells, whose smaller wiring should shorten every transient of the characteriser and of signoff alike,
- setup and hold tables on the data slew only, which halves the searches,
- search brackets taken from the search at the nominal slews, which saves about a third of each search,
- a CI that characterises the central cells first, so that a break is reported before the whole budget is spent.

The first characterisation of sf_sdff_1 (``python -m characterize.liberty --cells sf_sdff_1`` on 3 workers, on a machine shared with other ngspice work, 2026-12-21) was far beyond this projection. Its clock arcs are planned in every side state of D, SI and SE, so it needs 804 decks with 2436 transients and 80 setup and hold searches over the three corners, against 162 decks and 48 searches for sf_dff_1, and each arc deck took 25 to 35 s where one of sf_dff_1 took about 6 s. The first 104 decks took 17 minutes. The whole cell would take well over an hour of CI, so ``make lib`` leaves it out (``plan:lib:sf_sdff_1``), and the characteriser must take the slowest side state once and cut its pin-energy and capacitance runs before the scan flop can join CI.

The routed block (``make block``) runs after the layouts and before the characterisation. It took 95 s on the loaded machine of the first characterisation, and signoff's routed check of it took 118 s.

The pending list
----------------

``signoff/pending`` holds one row for every item that is not met yet. A row whose key starts with ``slipflop:`` names a signoff check or item, and signoff prints the reason beside the failure and ends the run ``SIGNOFF OPEN``. A row whose key starts with ``plan:`` is the project's own: a cell, view, specification row, bench, fault or part of the plan that is not built yet. When the last row goes, the library can be released with ``signoff run signoff/slipflop.toml --release``.
