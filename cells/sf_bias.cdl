* sf_bias tail-bias reference

.SUBCKT sf_bias VBIAS VCAS VCC VEE
*.PININFO VBIAS:O VCAS:O VCC:B VEE:B
XRDIV1 VCC div1 VEE rppd w=1u l=2u
XRDIV2 div1 div2 VEE rppd w=1u l=2u
XRDIV3 div2 div3 VEE rppd w=1u l=2u
XRDIV4 div3 div4 VEE rppd w=1u l=2u
XRDIV5 div4 div5 VEE rppd w=1u l=2u
XRDIV6 div5 div6 VEE rppd w=1u l=2u
XRDIV7 div6 ref VEE rppd w=1u l=2u
XRDIV8 ref div8 VEE rppd w=1u l=2u
XRDIV9 div8 div9 VEE rppd w=1u l=2u
XRDIV10 div9 VCAS VEE rppd w=1u l=2u
XRDIV11 VCAS div11 VEE rppd w=1u l=2u
XRDIV12 div11 div12 VEE rppd w=1u l=2u
XRDIV13 div12 div13 VEE rppd w=1u l=2u
XRDIV14 div13 div14 VEE rppd w=1u l=2u
XRDIV15 div14 div15 VEE rppd w=1u l=2u
XRDIV16 div15 div16 VEE rppd w=1u l=2u
XRDIV17 div16 div17 VEE rppd w=1u l=2u
XRDIV18 div17 div18 VEE rppd w=1u l=2u
XRDIV19 div18 VEE VEE rppd w=1u l=2u
XRREP1 VCC replica1 VEE rppd w=1u l=2u
XRREP2 replica1 replica2 VEE rppd w=1u l=2u
XRREP3 replica2 replica_c VEE rppd w=1u l=2u
XQREP replica_c replica2 replica_e VEE npn13G2 Nx=1 le=0.9u we=0.07u
XMREPCAS replica_e VCAS replica_s VEE sg13_lv_nmos w=8u l=0.13u ng=4
XMREPMIR replica_s VBIAS VEE VEE sg13_lv_nmos w=8u l=0.5u ng=4
XQSENSE shared replica_c tail VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQREF drive ref tail VEE npn13G2 Nx=1 le=0.9u we=0.07u
XRTAIL1 tail tail1 VEE rppd w=1u l=2u
XRTAIL2 tail1 tail2 VEE rppd w=1u l=2u
XRTAIL3 tail2 tail3 VEE rppd w=1u l=2u
XRTAIL4 tail3 VEE VEE rppd w=1u l=2u
XRSHARED1 VCC shared1 VEE rppd w=1u l=2u
XRSHARED2 shared1 shared VEE rppd w=1u l=2u
XRDRIVE1 shared drive1 VEE rppd w=1u l=2u
XRDRIVE2 drive1 drive2 VEE rppd w=1u l=2u
XRDRIVE3 drive2 drive3 VEE rppd w=1u l=2u
XRDRIVE4 drive3 drive VEE rppd w=1u l=2u
XQSHIFT drive drive VBIAS VEE npn13G2 Nx=1 le=0.9u we=0.07u
XMDIODE VBIAS VBIAS VEE VEE sg13_lv_nmos w=1u l=0.5u ng=1
XMCOMP VEE VBIAS VEE VEE sg13_lv_nmos w=24u l=3.5u ng=4
.ENDS sf_bias
