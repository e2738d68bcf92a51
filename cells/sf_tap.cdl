* sf_tap substrate tap with local decoupling of VBIAS and VCAS

.SUBCKT sf_tap VBIAS VCAS VCC VEE
*.PININFO VBIAS:I VCAS:I VCC:B VEE:B
XCBIAS VEE VBIAS VEE VEE sg13_lv_nmos w=24u l=1u ng=2
XCCAS VEE VCAS VEE VEE sg13_lv_nmos w=24u l=1u ng=2
.ENDS sf_tap
