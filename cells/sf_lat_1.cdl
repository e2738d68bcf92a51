* sf_lat_1 D latch, transparent while CLK is high

.SUBCKT sf_lat_1 D D_N CLK CLK_N EN EN_N VBIAS VCAS Q Q_N VCC VEE
*.PININFO D:I D_N:I CLK:I CLK_N:I EN:I EN_N:I VBIAS:I VCAS:I Q:O Q_N:O VCC:B VEE:B
* loads
XRQ VCC Q VEE rppd w=1u l=2u
XRQ_N VCC Q_N VEE rppd w=1u l=2u
* level 1: data pair and hold pair
XQD Q_N D DATA VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQD_N Q D_N DATA VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQH Q_N Q HOLD VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQH_N Q Q_N HOLD VEE npn13G2 Nx=1 le=0.9u we=0.07u
* level 2: clock pair, driven one VBE down by the followers
XQC DATA CLKS TAIL VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQC_N HOLD CLKS_N TAIL VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQF VCC CLK CLKS VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQF_N VCC CLK_N CLKS_N VEE npn13G2 Nx=1 le=0.9u we=0.07u
* tail stack
XMC TAIL VCAS MID VEE sg13_lv_nmos w=8u l=0.13u ng=4
XMM MID VG VEE VEE sg13_lv_nmos w=8u l=0.5u ng=4
* follower sinks, 0.4 of the tail
XMFC CLKS VCAS FMID VEE sg13_lv_nmos w=4u l=0.13u ng=2
XMFM FMID VG VEE VEE sg13_lv_nmos w=3.2u l=0.5u ng=2
XMFC_N CLKS_N VCAS FMID_N VEE sg13_lv_nmos w=4u l=0.13u ng=2
XMFM_N FMID_N VG VEE VEE sg13_lv_nmos w=3.2u l=0.5u ng=2
* enable
XMEN VBIAS EN VG VEE sg13_lv_nmos w=1u l=0.5u ng=1
XMENN VG EN_N VEE VEE sg13_lv_nmos w=1u l=0.5u ng=1
.ENDS sf_lat_1
