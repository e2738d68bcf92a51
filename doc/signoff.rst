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

Bench rows add their own temperatures and supplies with ``at``, so the bias rows run at -40, 27 and 125 C and at 2.375 and 2.625 V at each corner.

How the cells are judged
------------------------

CML pins are described to signoff by their levels. Inputs are driven at VCC and VCC - 0.30 V. An output reads 0 at or below VCC - 0.25 V and 1 at or above VCC - 0.05 V, so a swing under the band's 250 mV lower bound fails the logic check. True and complement inputs switch together (``legal = "A ^ A_N"``). EN is held at 1.2 V and EN_N at 0 V as bias pins, so they take part in no function. VBIAS and VCAS come from a fixture that instantiates sf_bias, so every cell is judged with the real reference.

sf_bias has no logic. Its bench, ``benches/sf_bias.sp``, hangs one reference tree (an rppd load, the cascode and the mirror of the cells) on VBIAS and VCAS and prints the drop across the load (``swing``), the tree current (``itail``), VBIAS, VCAS and the supply current. It also ramps VCC from 0 V in 100 ns and prints the swing after 2 us (``startup_swing``), so a reference that does not start reads low.

The pending list
----------------

``signoff/pending`` holds one row for every item that is not met yet. A row whose key starts with ``slipflop:`` names a signoff check or item, and signoff prints the reason beside the failure and ends the run ``SIGNOFF OPEN``. A row whose key starts with ``plan:`` is the project's own: a cell, view, specification row, bench, fault or part of the plan that is not built yet. When the last row goes, the library can be released with ``signoff run signoff/slipflop.toml --release``.
