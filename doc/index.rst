slipflop user guide
===================

slipflop is a library of current-mode logic cells for IHP SG13G2. Each cell is a current tree of npn13G2 pairs on rppd loads, fed by a cascoded sg13_lv_nmos mirror whose gate voltage comes from one sf_bias per block. The cells sit in rows like standard cells and abut on a common template.

.. toctree::
   :maxdepth: 1

   template
   cells
   signoff
   design_review
