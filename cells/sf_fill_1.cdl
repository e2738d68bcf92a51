* sf_fill_1 fill, one column wide, carrying the rails

.SUBCKT sf_fill_1 VBIAS VCAS VCC VEE
*.PININFO VBIAS:I VCAS:I VCC:B VEE:B
.ENDS sf_fill_1
