pair_gm: differential conductance and tank-node capacitance of hbt_pair_typ at 0.6 mA per side, typical corner
* The include path is relative to the run folder build/benches/pair_gm/hbt_pair_typ, and pair_gm.py rewrites it for others.
.lib cornerHBT.lib hbt_typ
.include ../../../../cells/hbt_pair_typ.spice

.param temp_c = 27
.csparam temp_c = {temp_c}
.csparam f_tank = 2.45e9
.csparam f_low = 10e6
.options temp = {temp_c}

* BIAS
* The inductors are open and the cross capacitors shorted from 1 MHz up, and the feed resistors stay open until the
* core's coupling is tried
Itail e 0 dc 1.2m
Vtank vtank 0 dc 1.5
Vsense_p vtank feed_p dc 0
Vsense_n vtank feed_n dc 0
Lfeed_p feed_p cp 1
Lfeed_n feed_n cn 1
Vbias vb 0 dc 1.1
Lbias_p vb bp 1
Lbias_n vb bn 1
Rfeed_p vb bp 1e15
Rfeed_n vb bn 1e15
Ccross_p bp cn 1u
Ccross_n bn cp 1u

* PAIR
Xpair cp cn bp bn e 0 hbt_pair_typ

* DRIVE
* 1 A into CP and out of CN, so Y_diff = 1 / (V(CP) - V(CN))
Idrive cn cp dc 0 ac 1

.control
let per_side = 2

* OPERATING POINT
op
let ic_p_ma = i(vsense_p) * 1e3
let ic_n_ma = i(vsense_n) * 1e3
let vt = boltz * (temp_c - kelvin) / echarge
let gm = (i(vsense_p) + i(vsense_n)) / 2 / vt
let re_side = @xpair.xq1:npn13g2_nx_vbic[re] / per_side
let g_hand_ms = -gm / 2 * 1e3
let g_hand_re_ms = -gm / (1 + gm * re_side) / 2 * 1e3
print ic_p_ma ic_n_ma g_hand_ms g_hand_re_ms

* TANK FREQUENCY
ac lin 1 $&f_tank $&f_tank
let y_diff = 1 / (v(cp) - v(cn))
let g_diff_ms = real(y_diff) * 1e3
let c_node_ff = 2 * imag(y_diff) / (2 * pi * f_tank) * 1e15
let g_err_pct = (g_diff_ms / op1.g_hand_ms - 1) * 100
let g_re_err_pct = (g_diff_ms / op1.g_hand_re_ms - 1) * 100
print g_diff_ms g_err_pct g_re_err_pct c_node_ff

* CORE COUPLING
* The core's first cut couples through 0.18 pF and feeds each base through 20 kohm; the inductors keep the bias
alter ccross_p = 0.18p
alter ccross_n = 0.18p
alter rfeed_p = 20k
alter rfeed_n = 20k
ac lin 1 $&f_tank $&f_tank
let y_core = 1 / (v(cp) - v(cn))
let g_core_ms = real(y_core) * 1e3
let c_node_core_ff = 2 * imag(y_core) / (2 * pi * f_tank) * 1e15
print g_core_ms c_node_core_ff
alter ccross_p = 1u
alter ccross_n = 1u
alter rfeed_p = 1e15
alter rfeed_n = 1e15

* LOW FREQUENCY
* The model's self-heating still follows the signal at 10 MHz
ac lin 1 $&f_low $&f_low
let g_diff_lf_ms = real(1 / (v(cp) - v(cn))) * 1e3
print g_diff_lf_ms
.endc
.end
