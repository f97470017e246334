spiral_oct_ac: L and Q of spiral_oct_typ at 2.45 GHz, LB on the supply and LA driven
* The tank's supply end is an AC ground, as in the core. Every corner sets vdd, temper and rtm2.

Vsupply lb 0 dc {vdd}
Idrive 0 la dc 0 ac 1
Xdut la lb 0 spiral_oct_typ

.control
ac lin 1 2.45e9 2.45e9
let l_nh = imag(v(la)) / (2 * pi * 2.45e9) * 1e9
let q = imag(v(la)) / real(v(la))
print l_nh q
.endc
.end
