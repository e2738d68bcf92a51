* slipflop split tree, schematic for the headroom study

* The master tree of sf_sdff_1 with its clock followers. The hold pair bases
* are pins, not cross-coupled, so the operating point is not bistable. Drive
* them at the CML levels of the held state.
.subckt split_tree d d_n si si_n hold hold_n clk clk_n se se_n m m_n vbias vcas vcc vee

* loads
xrm vcc m vee rppd w=1u l=2u
xrm_n vcc m_n vee rppd w=1u l=2u

* level 1 hold pair, shared by both halves
xqmh m_n hold mhold vee npn13G2 Nx=1 le=0.9u we=0.07u
xqmh_n m hold_n mhold vee npn13G2 Nx=1 le=0.9u we=0.07u

* half D: level 1 data pair, level 2 clock pair, tail stack with its select switch
xqmd m_n d mdata vee npn13G2 Nx=1 le=0.9u we=0.07u
xqmd_n m d_n mdata vee npn13G2 Nx=1 le=0.9u we=0.07u
xqmcd mdata clks_n mtaild vee npn13G2 Nx=1 le=0.9u we=0.07u
xqmcd_n mhold clks mtaild vee npn13G2 Nx=1 le=0.9u we=0.07u
xmmcd mtaild vcas mseld vee sg13_lv_nmos w=8u l=0.13u ng=4
xmmsd mseld se_n mmidd vee sg13_lv_nmos w=16u l=0.13u ng=8
xmmmd mmidd vbias vee vee sg13_lv_nmos w=8u l=0.5u ng=4

* half SI, the same on SI and SE
xqms m_n si mscan vee npn13G2 Nx=1 le=0.9u we=0.07u
xqms_n m si_n mscan vee npn13G2 Nx=1 le=0.9u we=0.07u
xqmcs mscan clks_n mtails vee npn13G2 Nx=1 le=0.9u we=0.07u
xqmcs_n mhold clks mtails vee npn13G2 Nx=1 le=0.9u we=0.07u
xmmcs mtails vcas msels vee sg13_lv_nmos w=8u l=0.13u ng=4
xmmss msels se mmids vee sg13_lv_nmos w=16u l=0.13u ng=8
xmmms mmids vbias vee vee sg13_lv_nmos w=8u l=0.5u ng=4

* clock followers
xqf vcc clk clks vee npn13G2 Nx=1 le=0.9u we=0.07u
xqf_n vcc clk_n clks_n vee npn13G2 Nx=1 le=0.9u we=0.07u

* follower sinks
xmfc clks vcas fmid vee sg13_lv_nmos w=4u l=0.13u ng=2
xmfm fmid vbias vee vee sg13_lv_nmos w=3.2u l=0.5u ng=2
xmfc_n clks_n vcas fmid_n vee sg13_lv_nmos w=4u l=0.13u ng=2
xmfm_n fmid_n vbias vee vee sg13_lv_nmos w=3.2u l=0.5u ng=2
.ends split_tree
