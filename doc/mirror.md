# Tail mirror and base bias

The core's tail is an sg13_lv_nmos mirror fed from IREF, and the same cell makes the pair's base bias VB on the VTANK
supply (dubtank architecture, Part 3: VCO core). IREF is forced into VB, which is both the mirror's input and the node
that the base resistors hang from. The cell holds

- a cascode XC (3 um by 1 um) with gate and drain on VB and its source on D0,
- the reference unit XM0 (drain D0, gate X),
- two diode-connected replica units XR1 and XR2 on X,
- N tail units XT1 to XTN with their drains on TAIL and their gates on X,
- a replica npn13G2 XQR of Nx = 1 with its collector on VTANK, base on VB and emitter on X,
- a shorted dummy unit at each end of the row.

XM0 takes IREF less the replica's base current, so X settles at the VGS that carries IREF in one unit. The replica npn
drives X and feeds both replica units, about 2 IREF, so VB = VBE + VGS, with VBE that of an npn13G2 of one stripe at
2 IREF and VGS that of the tail's units. At IREF = 100 uA the replica runs at 0.2 mA per emitter stripe. The core's pair
at rest has 8 stripes (hbt_pair_typ) sharing N IREF = 1.6 mA, which is the same density. The pair's emitters then sit
one VBE below VB, which is the replica's VBE, so the tail sees about VGS at every temperature.

The generator is src/dubtank/layout/mos.py. The units share one row (dummy, half the tail, replica, reference,
replica, half the tail, dummy) inside one ptap guard ring, and the cascode and the replica npn13G2 sit to the row's
right. The gallery holds three cells.

| cell | N | fingers per unit | finger width (um) | length (um) |
|---|---|---|---|---|
| mirror_min | 12 | 1 | 0.3 | 0.13 |
| mirror_typ | 16 | 2 | 10 | 2 |
| mirror_max | 20 | 4 | 10 | 2 |

## Ports

| port | direction | description |
|---|---|---|
| VB | input | IREF flows in here, and VB feeds the pair's base resistors; the IREF pin's voltage is V(VB) |
| TAIL | inout | drains of the N tail units, to the pair's emitters |
| VTANK | supply | collector of the replica npn13G2, 1.5 V nominal |
| VSS | ground | sources, bulk and the guard ring |

## Bench

benches/mirror.sp runs mirror_typ with IREF and VTANK from the corner's parameters iref and vtank. It first sweeps the
tail's drain from 0 to 0.8 V in 1 mV steps and writes V(TAIL) and the tail current over IREF to mirror_sweep.txt. It
then disconnects the drain source and hangs one npn13G2 of Nx = 8 from VB, collector on VTANK and emitter on TAIL, as
the pair at rest, and prints at that operating point

- vb_v and iref_pin_v, both V(VB),
- vgs_v, V(X), and vbe_v, VB - V(X), the replica npn13G2's VBE,
- tail_vds_v, V(TAIL), and hang_vbe_v, VB - V(TAIL), the hanging npn13G2's VBE,
- hang_ratio, the hanging npn13G2's emitter current over IREF.

Resistors of 1 mohm and 1e15 ohm switch the tail between the two, because ngspice cannot remove a source. The post
script benches/mirror.py reads the sweep and tail_vds_v from the run folder and N from the XT lines of the cell's
schematic, which must match XM0 in size. It prints

- ratio_n, the count N,
- ratio_0v2 and ratio_0v6, the tail current over IREF at 0.2 and 0.6 V,
- ratio_err_pct, the worst |ratio / N - 1| from 0.2 to 0.6 V, at every sweep point inside and at both ends,
- knee_v, the highest drain voltage below tail_vds_v where the sweep's current is 10% below the sweep's own value at
  tail_vds_v,
- headroom_v, tail_vds_v - knee_v.

The knee reads the sweep, in which the hanging npn13G2 draws no base current. At the operating point its base current is
drawn from VB, so it comes out of IREF and lowers the whole curve, by 0.6% at fast and fs_capwcs, 2.0% at tt and 4.9 to
5.0% at slow and sf_capbcs (15.23 IREF against 16.01 IREF read from the sweep at slow). The knee is therefore taken
against the sweep's own value at tail_vds_v, so that both ends of the 10% come from one curve. Taking 90% of hang_ratio
instead would put the knee 4 to 28 mV lower and add as much to the headroom. These shares and shifts were computed from
the spec run's sweep files with the post script's interpolate and knee functions. A missing or garbled sweep, a missing
or garbled tail_vds_v, an operating point or range outside the sweep and a schematic whose tail and reference differ in
size end the post script with exit code 1.

Two rows of our own hold the bench at every corner on the extracted netlist.

| row | figure | limit |
|---|---|---|
| mirror_ratio_error | mirror.ratio_err_pct | at most 15 % |
| mirror_headroom | mirror.headroom_v | at least 0.1 V |

## Figures

mirror_typ on the netlist that signoff extracts, ngspice-45 under signoff 1.6c. The schematic gives the same figures to
the digits shown.

| corner | temp (C) | VTANK (V) | IREF (uA) | VB, the IREF pin (V) | VBE (V) | VGS (V) | tail VDS (V) | hanging VBE (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.5 | 100 | 1.2457 | 0.8098 | 0.4359 | 0.4364 | 0.8093 |
| slow | 85 | 1.425 | 90 | 1.2230 | 0.7615 | 0.4615 | 0.4619 | 0.7611 |
| fast | -40 | 1.575 | 110 | 1.2698 | 0.8646 | 0.4052 | 0.4058 | 0.8640 |
| sf_capbcs | 85 | 1.575 | 110 | 1.2393 | 0.7690 | 0.4702 | 0.4708 | 0.7685 |
| fs_capwcs | -40 | 1.425 | 90 | 1.2649 | 0.8600 | 0.4050 | 0.4054 | 0.8596 |

| corner | ratio at the operating point | ratio at 0.2 V | ratio at 0.6 V | ratio error (%) | knee (V) | headroom (V) |
|---|---|---|---|---|---|---|
| tt | 15.41 | 14.35 | 16.30 | 10.29 | 0.188 | 0.248 |
| slow | 15.23 | 14.15 | 16.46 | 11.55 | 0.212 | 0.250 |
| fast | 15.19 | 14.18 | 16.06 | 11.35 | 0.163 | 0.243 |
| sf_capbcs | 15.27 | 13.90 | 16.46 | 13.12 | 0.223 | 0.248 |
| fs_capwcs | 15.12 | 14.08 | 16.04 | 12.00 | 0.160 | 0.245 |

Both rows hold at every corner. The worst ratio error is 13.12% at sf_capbcs, and the least headroom 0.243 V at fast.
The error is set at the 0.2 V end at every corner, where the tail is near its knee (0.16 to 0.22 V). At 0.6 V the tail's
drain lies above the reference's (D0, 0.50 V at tt), so the ratio reads 0.2 to 2.9% above N. At the operating point it
lies 3.7 to 5.5% below N, because the pair's base current comes out of IREF and the tail's drain sits below the
reference's. The IREF pin sits at 1.22 to 1.27 V, which the chip's reference must reach.

The figures were made by `make check` on the tree of the commit that adds this note, through the bench and rows of
signoff/gallery.toml. The first table's columns and the ratio at the operating point come from the deck (run.log of
each corner under build/signoff/gallery/spec/mirror), the others from the post script (post.log). The same figures to
the digits shown came first from a scratch configuration over the working tree, on signoff's extracted netlist and,
with `signoff sim ... mirror --corner CORNER --schematic`, on the schematic.

## Hand values

VB = VBE + VGS. We compare VB with a separate run of a bare npn13G2 of Nx = 1 (collector at VTANK, base at VB) and two
bare diode-connected units of the replica's size, both at the replica npn13G2's emitter current. At 27 C, typical
corner, IREF = 100 uA, VTANK = 1.5 V and no npn13G2 hanging:

| cell | replica current (uA) | VBE (V) | VGS (V) | VBE + VGS (V) | VB (V) |
|---|---|---|---|---|---|
| mirror_min | 199.3 | 0.8124 | 1.1353 | 1.9477 | 1.9477 |
| mirror_typ | 196.6 | 0.8104 | 0.4384 | 1.2489 | 1.2489 |
| mirror_max | 195.1 | 0.8100 | 0.3641 | 1.1742 | 1.1742 |

mirror_min's units of 0.3 um by 0.13 um need 1.14 V of VGS at 100 uA, which puts VB at 1.95 V, above VTANK, so its
replica npn13G2 runs saturated. The sum still holds, because the bare npn13G2 sits at the same bias.

Ratio N. With the tail's drain held at V(D0), the reference's drain, the tail carries 11.97, 15.96 and 19.95 IREF for
N = 12, 16 and 20. The 0.25% shortfall is the replica npn13G2's base current, which IREF feeds and XM0 does not
carry.

Headroom. The tail sees VB less the pair's VBE, that is VGS + VBE(replica) - VBE(pair). At equal emitter densities the
two VBE cancel, and the bench's tail VDS lies within 0.6 mV of VGS at every corner. The headroom is then VGS less the
knee, 0.243 to 0.250 V over the corners in the figures above, more than twice the row's 0.1 V.

The VB and ratio values of this section came from the two simulation tests below and were read from the run.log of
each test's folder after this command:

    taskset -c 6,7 python -m pytest tests/test_mirror_bench.py -k "equal_drains or base_bias" \
        --basetemp=build/h_bench/pytest

## Tests

tests/test_mirror_bench.py holds

- the post script on a made-up sweep with a known ratio error, knee and headroom,
- the worst end of the ratio error in both orders and on both sides of N, points just inside and just outside 0.2 and
  0.6 V, and a range beyond the sweep,
- the knee just past and just short of 10%, two dips below 10% in both orders of depth (the higher one is taken), a
  knee below the sweep and a sweep without current,
- N from the schematic, and a unit of another size, a missing reference and another cell, all refused,
- a missing, empty or garbled sweep file and a missing or garbled run.log figure, which end with SimError or exit
  code 1,
- the ratio at equal drain voltages for the three gallery cells, within 10% of N,
- VB against VBE + VGS from the bare devices for the three cells, within 10%, and neither term alone within 10%.

The two simulation tests write each cell's schematic from the gallery into a temporary folder and run ngspice directly
with one thread (`.lib cornerMOSlv.lib mos_tt`, `.lib cornerHBT.lib hbt_typ`). Each run takes well under a second.
