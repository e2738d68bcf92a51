sf_bias reference and start-up bench

vcc vcc 0 dc {vdd} pwl(0 0 100n {vdd})
xbias vbias vcas vcc 0 sf_bias

* hang one reference tree on the bias
vtree vcc top 0
xload top out 0 rppd w=1u l=2u
xcascode out vcas tail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xmirror tail vbias 0 0 sg13_lv_nmos w=8u l=0.5u ng=4

.control
set num_threads=1

* measure the operating point
op
let itail = i(vtree)*1e6
let swing = (v(vcc)-v(out))*1000
let isupply = (-i(vcc)-i(vtree))*1e6
print vbias vcas itail swing isupply

* ramp the supply from 0 V in 100 ns
tran 1n 2u
let ramp_swing = (v(vcc)-v(out))*1000
let startup_swing = ramp_swing[length(ramp_swing)-1]
print startup_swing
.endc

.end
