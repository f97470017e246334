# Tail mirror and base bias

The core's tail is an sg13_lv_nmos mirror fed from IREF, and the same cell makes the pair's base bias VB on the VTANK
supply (dubtank architecture, Part 3: VCO core). IREF is forced into VB, which is both the mirror's input and the node
that the base resistors hang from. The cell holds

- a cascode XC (3 um by 1 um) with gate and drain on VB and its source on D0,
- the reference unit XM0 (drain D0, gate X),
- two diode-connected replica units XR1 and XR2 on X,
- N tail units XT1 to XTN with their drains on TAIL and their gates on X,
- a replica npn13G2 XQR of Nx = 1 with its collector on VTANK, base on VB and emitter on X,
- a cap_cmim XCB from VB to VSS,
- a shorted dummy unit at each end of the row.

XM0 takes IREF less the replica's base current, so X settles at the VGS that carries IREF in one unit. The replica npn
drives X and feeds both replica units, about 2 IREF, so VB = VBE + VGS, with VBE that of an npn13G2 of one stripe at
2 IREF and VGS that of the tail's units. At IREF = 100 uA the replica runs at 0.2 mA per emitter stripe. The core's pair
at rest has 8 stripes (hbt_pair_typ) sharing N IREF = 1.6 mA, which is the same density. The pair's emitters then sit
one VBE below VB, which is the replica's VBE, so the tail sees about VGS at every temperature.

VB, X and D0 form a loop: a rise of VB lifts X through the replica npn13G2, XM0 then draws more current from D0, and
the cascode pulls VB back down. Only IREF and the devices' own capacitance load VB, so without XCB the loop has no
dominant pole, and the second pole at X is set by the gates of every unit on it. Without XCB, mirror_typ's loop read
-3.4 to -15.7 degrees of phase margin at the five corners and oscillated after a 1 uA kick. XCB makes VB the dominant
pole. Its capacitance is 1.4 fF per um2 of gate on X (the tail, XM0 and both replica units), because the second pole
scales with that area, and the margin is then 64 to 78 degrees at every corner for all three cells. XCB also keeps VB
quiet at the pair's bases. It slows VB's first rise when IREF turns on by about C VB / IREF, 13 ns for mirror_typ.

A unit must have W/L of at least 10 and a length of at least 0.5 um, and the generator refuses anything else. A
narrower or shorter unit needs so much VGS that VB rises to VTANK. A unit of 0.3 um by 0.13 um put VB 0.35 to 0.54 V
above VTANK at every corner, which forward-biases the pair's base-collector junctions at rest. One of 2.6 um by
0.26 um (W/L 10) still reached VTANK at fs_capwcs. Units at the bound keep VB 64 mV (four fingers of 1.25 um by
0.5 um) to 84 mV (mirror_min) below VTANK at fs_capwcs. At the slow cold crossing (ss, hbt wcs, -40 C, VTANK
1.425 V), even a unit at this bound (mirror_min) lifts VB above VTANK, so that case fails. With IREF steered to 1.4
times, as the amplitude loop may, mirror_min keeps only 36 mV at fs_capwcs and 48 mV at slow, and both cases are
listed in signoff/pending. The length also stays within the kit's 0.13 to 10 um, and the finger width within 0.3 um
and the kit's 10 um.

The generator is src/dubtank/layout/mos.py. The units share one row (dummy, half the tail, replica, reference,
replica, half the tail, dummy) inside one ptap guard ring, and the cascode and the replica npn13G2 sit to the row's
right. XCB lies below the buses outside the ring. Its top plate rises to the VB bus, and its bottom plate leaves on
Metal5 and Metal4 for the ring's lower left corner, where no drain stub crosses the ring. The gallery holds three
cells.

| cell | N | fingers per unit | finger width (um) | length (um) | XCB side (um) | XCB (pF) |
|---|---|---|---|---|---|---|
| mirror_min | 12 | 1 | 5 | 0.5 | 5.9 | 0.053 |
| mirror_typ | 16 | 2 | 10 | 2 | 26.6 | 1.066 |
| mirror_max | 20 | 4 | 10 | 2 | 41.4 | 2.578 |

XCB's capacitance is the kit's area and perimeter densities from section 2.12 of the process specification.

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
- hang_ratio, the hanging npn13G2's emitter current over IREF,
- iref_pin_below_vdd_v and iref_pin_below_vtank_v, VDD and VTANK less V(VB).

Last, with the npn13G2 still hanging, a source adds a tenth of IREF into VB from 20 ns on, and a transient run of
150 ns writes the hanging npn13G2's emitter current, which is the tail current that the pair would draw, to
mirror_step.txt.

Resistors of 1 mohm and 1e15 ohm switch the tail between the two, because ngspice cannot remove a source. The post
script benches/mirror.py reads the sweep, the step and tail_vds_v from the run folder and N from the XT lines of the
cell's schematic, which must match XM0 in size. It prints

- ratio_n, the count N,
- ratio_0v2 and ratio_0v6, the tail current over IREF at 0.2 and 0.6 V,
- ratio_err_pct, the worst |ratio / N - 1| from 0.2 to 0.6 V, at every sweep point inside and at both ends,
- knee_v, the highest drain voltage below tail_vds_v where the sweep's current is 10% below the sweep's own value at
  tail_vds_v,
- headroom_v, tail_vds_v - knee_v,
- headroom_2pct_v, the same with the knee taken where the current is 2% down,
- step_overshoot_pct, how far the tail current goes beyond its settled value after the step, in percent of the step,
- step_settle_ns, the time from the step until the current stays within 2% of the step around its settled value.

The settled current is the mean over the run's last tenth, which must itself lie within that 2% band.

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
| mirror_step_overshoot | mirror.step_overshoot_pct | at most 10 % |

A closed loop of second order overshoots 10% at a phase margin of about 60 degrees, so the third row holds the bias
loop's damping on the extracted netlist, where the loop cannot be opened.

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

| corner | headroom at 2% (V) | step overshoot (%) | step settling (ns) | VDD - V(VB) (V) | VTANK - V(VB) (V) |
|---|---|---|---|---|---|
| tt | 0.077 | 4.18 | 7.5 | -0.046 | 0.254 |
| slow | 0.085 | 2.59 | 9.3 | -0.083 | 0.202 |
| fast | 0.066 | 6.39 | 5.6 | -0.010 | 0.305 |
| sf_capbcs | 0.090 | 5.37 | 8.0 | 0.021 | 0.336 |
| fs_capwcs | 0.062 | 3.32 | 6.7 | -0.125 | 0.160 |

The three rows hold at every corner. The worst ratio error is 13.12% at sf_capbcs, and the least headroom 0.243 V at fast.
The error is set at the 0.2 V end at every corner, where the tail is near its knee (0.16 to 0.22 V). At 0.6 V the tail's
drain lies above the reference's (D0, 0.50 V at tt), so the ratio reads 0.2 to 2.9% above N. At the operating point it
lies 3.7 to 5.5% below N, because the pair's base current comes out of IREF and the tail's drain sits below the
reference's.

The headroom row takes its knee where the current is 10% down, which lies 15 to 53 mV below the tail unit's own
saturation voltage VDSS (0.175 V at fs_capwcs to 0.276 V at sf_capbcs on the schematic, with the pair hanging). The
tail's VDS lies 0.195 to 0.231 V above VDSS, so the tail is saturated at every corner. Taken at 2% down, the headroom
is 0.062 to 0.090 V and would miss the row's 0.1 V at every corner, because the current keeps falling slowly well
above VDSS. A pair colder than the replica (a larger VBE) therefore costs tail current soon. The row holds the 10%
knee, and the 2% figure is printed beside it.

The IREF pin sits at 1.22 to 1.27 V, above VDD at four corners and 0.160 V below VTANK at fs_capwcs. The chip's
reference must therefore run from VTANK and keep its current with 0.16 V across it, which the datasheet must state.
The 0.16 V is the least over the five corners. The slow cold crossing leaves mirror_typ less.
The loop of the next step steers IREF up to 1.4 times, which lifts VB further.

The figures were made by `make check` on the tree of the commit that adds XCB, through the bench and rows of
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
| mirror_min | 196.1 | 0.8105 | 0.5149 | 1.3255 | 1.3255 |
| mirror_typ | 196.6 | 0.8104 | 0.4384 | 1.2489 | 1.2489 |
| mirror_max | 195.1 | 0.8100 | 0.3641 | 1.1742 | 1.1742 |

mirror_min's units of 5 um by 0.5 um need 0.51 V of VGS, so its VB lies 0.08 V below VTANK at fs_capwcs, the least
margin of the three cells. VB lies 0.084 to 0.429 V below VTANK over the three cells and five corners at nominal
IREF.

Ratio N. With the tail's drain held at V(D0), the reference's drain, the tail carries 11.97, 15.96 and 19.95 IREF for
N = 12, 16 and 20. The 0.25% shortfall is the replica npn13G2's base current, which IREF feeds and XM0 does not
carry.

Headroom. The tail sees VB less the pair's VBE, that is VGS + VBE(replica) - VBE(pair). At equal emitter densities the
two VBE cancel, and the bench's tail VDS lies within 0.6 mV of VGS at every corner. The headroom is then VGS less the
knee, 0.243 to 0.250 V over the corners in the figures above, more than twice the row's 0.1 V.

The VB and ratio values of this section came from the two simulation tests below and were read from the run.log of
each test's folder after this command:

    taskset -c 2,3 python -m pytest tests/test_mirror_bench.py -k "equal_drains or base_bias_is" \
        --basetemp=build/h_bench/pytest

The phase margins, VB against VTANK and VDSS came the same way from the tests of the loop, of VB below VTANK and of
the saturated tail (`-k "phase_margin or below_vtank or saturated"`), the margins by the test's phase_margin function
on each loop.txt. The margins without XCB came from the same deck and function on the schematic with XCB's line
removed, in a script outside the test suite. The unit of 2.6 um by 0.26 um came from an operating point with the
pair hanging, also outside the suite, and the four fingers of 1.25 um from a run of the second review
(doc/design_review.rst, V3).

The margin holds with the pair's npn13G2 hanging from VB. With nothing on VB it fell to 59.0 degrees for mirror_typ
and 57.3 for mirror_min at fast in a run of the review, and the phase-margin deck opens the loop at XM0's gate, so
X loses that one gate's load and the margin reads a little high. In the core VB feeds the bases through resistors,
so the core's own benches must show the loop settled.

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
- VB against VBE + VGS from the bare devices for the three cells, within 10%, and neither term alone within 10%,
- the step response of a made-up second-order loop (zeta 0.5, 16.3% overshoot) against its closed form, a step of
  either sense, the 2% band just inside and just outside, a monotonic step, and a run without a step, one still
  moving at its end, one that ends early, a step outside the run and a missing or garbled step file, which all fail,
- the bench's step, which must rise by 5 to 20% (4.9 and 20.1% fail, 5.1 and 19.9% pass, a fall fails),
- the phase margin of a made-up loop at -90, -10, 59.9, 60.1 and 120 degrees, with the phase unwrapped from DC, and
  a loop gain that never crosses 1 or starts as positive feedback, which fails,
- the bias loop's phase margin, at least 60 degrees, for the three cells at the five corners, opened at XM0's gate
  with 1 GH closing it at DC and 1 F feeding the AC source,
- VB at least 50 mV below VTANK for the three cells at the five corners, with the pair hanging, at nominal IREF and
  at 1.4 times (a miss must be listed in signoff/pending, and a listed case must still miss),
- the replica npn13G2's VBE within 5 mV of the hanging npn13G2's, so that both run at one current density,
- mirror_typ's tail unit at least 0.1 V above its VDSS at the five corners.

The simulation tests write each cell's schematic from the gallery into a temporary folder and run ngspice directly
with one thread, at the typical corner or at the corners of signoff/gallery.toml. Each run takes well under a second.

tests/test_mos.py refuses a unit just below W/L 10, one just shorter than 0.5 um and one beyond the kit's length, and
checks that XCB is the least 100 nm step that holds 1.4 fF per um2 of gate. The fault mirror_cap_small sizes XCB for
0.4 fF per um2, which leaves mirror_typ 35 to 47 degrees of margin, and spec:mirror_step_overshoot must fail.
