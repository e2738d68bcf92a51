* sf_sdff_1 scan flip-flop, rising edge: SE picks SI, otherwise D
* The master's lower tree is split in two halves, each with its own clock pair and tail stack;
* the halves share the hold pair and the loads. Each tail stack has a select switch between its
* cascode and its mirror: SE_N turns on half D, SE half SI. The switch is twice the cascode's
* width, so its drop costs a tail about 20 uA at ss, 125 C and 2.375 V (one schematic run).

.SUBCKT sf_sdff_1 D D_N SI SI_N SE SE_N CLK CLK_N EN EN_N VBIAS VCAS Q Q_N VCC VEE
*.PININFO D:I D_N:I SI:I SI_N:I SE:I SE_N:I CLK:I CLK_N:I EN:I EN_N:I VBIAS:I VCAS:I Q:O Q_N:O VCC:B VEE:B
* clock followers, shared by both latches
XQF VCC CLK CLKS VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQF_N VCC CLK_N CLKS_N VEE npn13G2 Nx=1 le=0.9u we=0.07u
XMFC CLKS VCAS FMID VEE sg13_lv_nmos w=4u l=0.13u ng=2
XMFM FMID VG VEE VEE sg13_lv_nmos w=3.2u l=0.5u ng=2
XMFC_N CLKS_N VCAS FMID_N VEE sg13_lv_nmos w=4u l=0.13u ng=2
XMFM_N FMID_N VG VEE VEE sg13_lv_nmos w=3.2u l=0.5u ng=2
* master loads and hold pair, shared by both halves; transparent while CLK is low
XRM VCC M VEE rppd w=1u l=2u
XRM_N VCC M_N VEE rppd w=1u l=2u
XQMH M_N M MHOLD VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQMH_N M M_N MHOLD VEE npn13G2 Nx=1 le=0.9u we=0.07u
* master half D, on while SE is low
XQMD M_N D MDATA VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQMD_N M D_N MDATA VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQMCD MDATA CLKS_N MTAILD VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQMCD_N MHOLD CLKS MTAILD VEE npn13G2 Nx=1 le=0.9u we=0.07u
XMMCD MTAILD VCAS MSELD VEE sg13_lv_nmos w=8u l=0.13u ng=4
XMMSD MSELD SE_N MMIDD VEE sg13_lv_nmos w=16u l=0.13u ng=8
XMMMD MMIDD VG VEE VEE sg13_lv_nmos w=8u l=0.5u ng=4
* master half SI, on while SE is high
XQMS M_N SI MSCAN VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQMS_N M SI_N MSCAN VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQMCS MSCAN CLKS_N MTAILS VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQMCS_N MHOLD CLKS MTAILS VEE npn13G2 Nx=1 le=0.9u we=0.07u
XMMCS MTAILS VCAS MSELS VEE sg13_lv_nmos w=8u l=0.13u ng=4
XMMSS MSELS SE MMIDS VEE sg13_lv_nmos w=16u l=0.13u ng=8
XMMMS MMIDS VG VEE VEE sg13_lv_nmos w=8u l=0.5u ng=4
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
* enable: EN passes VBIAS to VG, EN_N pulls it to VEE
XMEN VBIAS EN VG VEE sg13_lv_nmos w=1u l=0.5u ng=1
XMENN VG EN_N VEE VEE sg13_lv_nmos w=1u l=0.5u ng=1
.ENDS sf_sdff_1
