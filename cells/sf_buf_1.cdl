* sf_buf_1 differential buffer

.SUBCKT sf_buf_1 A A_N EN EN_N VBIAS VCAS Z Z_N VCC VEE
*.PININFO A:I A_N:I EN:I EN_N:I VBIAS:I VCAS:I Z:O Z_N:O VCC:B VEE:B
* input pair
XQ1 Z_N A TAIL VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 Z A_N TAIL VEE npn13G2 Nx=1 le=0.9u we=0.07u
* loads
XRZ_N VCC Z_N VEE rppd w=1u l=2u
XRZ VCC Z VEE rppd w=1u l=2u
* tail stack
XMC TAIL VCAS MID VEE sg13_lv_nmos w=8u l=0.13u ng=4
XMM MID VG VEE VEE sg13_lv_nmos w=8u l=0.5u ng=4
* enable: pass VBIAS to the mirror gate, or pull it to VEE
XMEN VBIAS EN VG VEE sg13_lv_nmos w=1u l=0.5u ng=1
XMENN VG EN_N VEE VEE sg13_lv_nmos w=1u l=0.5u ng=1
.ENDS sf_buf_1
