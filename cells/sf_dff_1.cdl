* sf_dff_1 master-slave D flip-flop, rising edge

.SUBCKT sf_dff_1 D D_N CLK CLK_N EN EN_N VBIAS VCAS Q Q_N VCC VEE
*.PININFO D:I D_N:I CLK:I CLK_N:I EN:I EN_N:I VBIAS:I VCAS:I Q:O Q_N:O VCC:B VEE:B
* clock followers, shared by both latches
XQF VCC CLK CLKS VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQF_N VCC CLK_N CLKS_N VEE npn13G2 Nx=1 le=0.9u we=0.07u
XMFC CLKS VCAS FMID VEE sg13_lv_nmos w=4u l=0.13u ng=2
XMFM FMID VG VEE VEE sg13_lv_nmos w=3.2u l=0.5u ng=2
XMFC_N CLKS_N VCAS FMID_N VEE sg13_lv_nmos w=4u l=0.13u ng=2
XMFM_N FMID_N VG VEE VEE sg13_lv_nmos w=3.2u l=0.5u ng=2
* master, transparent while CLK is low
XRM VCC M VEE rppd w=1u l=2u
XRM_N VCC M_N VEE rppd w=1u l=2u
XQMD M_N D MDATA VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQMD_N M D_N MDATA VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQMH M_N M MHOLD VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQMH_N M M_N MHOLD VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQMC MDATA CLKS_N MTAIL VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQMC_N MHOLD CLKS MTAIL VEE npn13G2 Nx=1 le=0.9u we=0.07u
XMMC MTAIL VCAS MMID VEE sg13_lv_nmos w=8u l=0.13u ng=4
XMMM MMID VG VEE VEE sg13_lv_nmos w=8u l=0.5u ng=4
* slave, transparent while CLK is high
XRQ VCC Q VEE rppd w=1u l=2u
XRQ_N VCC Q_N VEE rppd w=1u l=2u
XQSD Q_N M SDATA VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQSD_N Q M_N SDATA VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQSH Q_N Q SHOLD VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQSH_N Q Q_N SHOLD VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQSC SDATA CLKS STAIL VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQSC_N SHOLD CLKS_N STAIL VEE npn13G2 Nx=1 le=0.9u we=0.07u
XMSC STAIL VCAS SMID VEE sg13_lv_nmos w=8u l=0.13u ng=4
XMSM SMID VG VEE VEE sg13_lv_nmos w=8u l=0.5u ng=4
* enable
XMEN VBIAS EN VG VEE sg13_lv_nmos w=1u l=0.5u ng=1
XMENN VG EN_N VEE VEE sg13_lv_nmos w=1u l=0.5u ng=1
.ENDS sf_dff_1
