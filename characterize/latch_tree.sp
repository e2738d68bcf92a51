* slipflop latch tree, schematic for the headroom study

* The hold pair bases are pins, not cross-coupled, so the operating point
* is not bistable. Drive them at the CML levels of the held state.
.subckt latch_tree d d_n hold hold_n clk clk_n q q_n vbias vcas vcc vee

* loads
xrq vcc q vee rppd w=1u l=2u
xrq_n vcc q_n vee rppd w=1u l=2u

* level 1 data pair
xqd q_n d data_e vee npn13G2 Nx=1 le=0.9u we=0.07u
xqd_n q d_n data_e vee npn13G2 Nx=1 le=0.9u we=0.07u

* level 1 hold pair
xqh q_n hold hold_e vee npn13G2 Nx=1 le=0.9u we=0.07u
xqh_n q hold_n hold_e vee npn13G2 Nx=1 le=0.9u we=0.07u

* level 2 clock pair
xqc data_e clk_shift tail vee npn13G2 Nx=1 le=0.9u we=0.07u
xqc_n hold_e clk_shift_n tail vee npn13G2 Nx=1 le=0.9u we=0.07u

* clock followers
xqf vcc clk clk_shift vee npn13G2 Nx=1 le=0.9u we=0.07u
xqf_n vcc clk_n clk_shift_n vee npn13G2 Nx=1 le=0.9u we=0.07u

* tail stack
xmc tail vcas mid vee sg13_lv_nmos w=8u l=0.13u ng=4
xmm mid vbias vee vee sg13_lv_nmos w=8u l=0.5u ng=4

* follower sinks
xmfc clk_shift vcas follower_mid vee sg13_lv_nmos w=4u l=0.13u ng=2
xmfm follower_mid vbias vee vee sg13_lv_nmos w=3.2u l=0.5u ng=2
xmfc_n clk_shift_n vcas follower_mid_n vee sg13_lv_nmos w=4u l=0.13u ng=2
xmfm_n follower_mid_n vbias vee vee sg13_lv_nmos w=3.2u l=0.5u ng=2
.ends latch_tree
