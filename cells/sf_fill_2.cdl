* sf_fill_2 fill, two columns wide, carrying the rails

.SUBCKT sf_fill_2 VBIAS VCAS VCC VEE
*.PININFO VBIAS:I VCAS:I VCC:B VEE:B
.ENDS sf_fill_2
