slipflop user guide
===================

slipflop is a library of current-mode logic cells for IHP SG13G2. Each cell is a current tree of npn13G2 pairs on rppd loads, fed by a cascoded sg13_lv_nmos mirror whose gate voltage comes from one sf_bias per block. The cells sit in rows like standard cells and abut on a common template.

The guide has these chapters:

- ``template.rst``, the row template that every cell is drawn on
- ``cells.rst``, the cells of this revision
- ``headroom.rst``, the headroom and swing study that sets the swing band and the device limits
- ``temperature.rst``, swing and tree current from -40 to 150 C (generated)
- ``toggle.rst``, the divide-by-two toggle rate of sf_dff_1 (generated)
- ``select_skew.rst``, sf_sdff_1 holding its bit while its select pair changes with skew (generated)
- ``block.rst``, the routed block that places and routes the row cells
- ``signoff.rst``, how the library is signed off and what the pending list holds
- ``design_review.rst``, the review findings and what covers each
