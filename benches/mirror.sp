mirror: tail ratio, knee and VB of mirror_typ, IREF into VB and the tail's drain swept, then the pair's npn hanging
* Every corner sets vdd, vtank and iref. The mirror has no VDD pin, so Vdd only takes the corner's supply.

.csparam iref = {iref}

Vdd vdd 0 dc {vdd}
Vtank vtank 0 dc {vtank}
Iref 0 vb dc {iref}
* a tenth more IREF from 20 ns on, for the step response; it adds nothing to the sweep and the operating point
Istep 0 vb pulse(0 {iref / 10} 20n 1n 1n 1 1)
Xdut vb tail vtank 0 mirror_typ

* DRAIN
* Rdrive and Rhang switch the tail between the sweep and the npn13G2, since ngspice cannot remove a source
Vdrain drive 0 dc 0
Rdrive drive tail 1m

* PAIR
* One npn13G2 of Nx = 8 stands for the core's pair at rest, as many emitter stripes as hbt_pair_typ
Xhang vtank vb emitter 0 npn13G2 Nx=8
Vhang emitter hang dc 0
Rhang hang tail 1e15

.control
* SWEEP
dc vdrain 0 0.8 1m
let v_tail = v(tail)
let ratio = -i(vdrain) / iref
set wr_singlescale
set wr_vecnames
wrdata mirror_sweep.txt v_tail ratio

* OPERATING POINT
* X is the replica's gate and drain, so VB - V(X) is the replica npn13G2's VBE
alter rdrive = 1e15
alter rhang = 1m
op
let vb_v = v(vb)
let iref_pin_v = v(vb)
let vgs_v = v(xdut.x)
let vbe_v = v(vb) - v(xdut.x)
let hang_vbe_v = v(vb) - v(tail)
let tail_vds_v = v(tail)
let hang_ratio = i(vhang) / iref
let iref_pin_below_vdd_v = v(vdd) - v(vb)
let iref_pin_below_vtank_v = v(vtank) - v(vb)
print vb_v iref_pin_v vgs_v vbe_v hang_vbe_v tail_vds_v hang_ratio iref_pin_below_vdd_v iref_pin_below_vtank_v

* STEP
* The hanging npn13G2's emitter current is the tail current that the pair would see
tran 10p 150n
let i_tail = i(vhang)
wrdata mirror_step.txt i_tail
.endc
.end
