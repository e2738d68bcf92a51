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

``characterize/liberty.py`` characterises the extracted netlists of sf_buf_1, sf_lat_1 and sf_dff_1 in ngspice at tt, ss and ff and writes ``lib/slipflop_CORNER.lib``. Delay thresholds are 50 % and slew thresholds 20 % and 80 %, as shares of each pin's own swing (VCC - 0.30 V to VCC at an input, the settled levels before and after the edge at an output), because a CML pair switches where true and complement cross. ``characterize/verilog.py`` writes the Verilog models from the tt Liberty, with specify delays, setup and hold from its tables. signoff re-simulates every arc, and the rebuilt check compares the committed Liberty and Verilog with fresh ones. The delay and slew tables have 8 input slews (3 to 60 ps) and 6 loads (1 to 60 fF). The characteriser also runs every point midway between grid points and fails if a timer's reading there misses ngspice by more than 5 % and 2 ps, at every corner. A coarser slew index was tried and missed that check at ss (a fall transition of sf_buf_1 at 24.5 ps and 20 fF read 19.8 ps against 17.3 ps), so the slew index keeps its 8 points. Setup and hold are searched to 0.5 ps at 10 and 40 ps of data and clock slew.

The energy of an input edge that leaves the outputs as they are (a clock edge that finds D equal to Q, a data edge into a closed latch) is the supply energy over 3 ns after the edge, beyond the static power before and after it. Such an edge moves current between trees, whose HBTs then warm or cool, so the supply current settles only after about a nanosecond. The characteriser fails if the current still moves by more than 0.2 uA in the last nanosecond of the window. This energy hardly depends on slew, so it is taken at 3 and 60 ps only. An earlier revision took it over 300 ps, before the current had settled, and gave -4.8 fJ for the latch's clock pin where signoff's own runs gave -1.2 fJ.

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

The faults check plants ``tests/faults/vce_bias.patch`` in a copy. It moves one rppd unit of sf_bias from the VBIAS feed to the error pair's tail, which lifts one collector so that its VCE passes 1.4 V at -40 C only, and the hbt_vce_max_sf_bias row must fail.

The pending list
----------------

``signoff/pending`` holds one row for every item that is not met yet. A row whose key starts with ``slipflop:`` names a signoff check or item, and signoff prints the reason beside the failure and ends the run ``SIGNOFF OPEN``. A row whose key starts with ``plan:`` is the project's own: a cell, view, specification row, bench, fault or part of the plan that is not built yet. When the last row goes, the library can be released with ``signoff run signoff/slipflop.toml --release``.
