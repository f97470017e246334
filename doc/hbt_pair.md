# Cross-coupled HBT pair

The core's negative conductance comes from a cross-coupled pair of the kit's npn13G2. Each side is an even number of
npn13G2 instances of one Nx in parallel, and the two sides share one emitter node E. The core will AC-couple each
base to the opposite collector through a cap_cmim and bias the bases from VB (near 1.1 V) through a kit resistor of some
tens of kohm. The collectors are the tank nodes, fed from VTANK (1.5 V) through the spirals. The core itself is not
built yet.

## Layout

The generator is src/dubtank/layout/hbt.py. The devices are the kit's npn13G2 PCell and are placed in one row in the
order ABBA, repeated for more than two per side, so both sides share one centroid. Neighbours share their substrate
Activ. Every device has a Metal2 stub up from its collector and one down from its base, each ending on a Metal3 bus
1 um wide:

- CP and CN above the row, CP nearer to it
- BP and BN below the row, BP nearer to it

The nearer collector bus (CP) pairs with the farther base bus (BN), and CN with BP, so both cross-coupled loops are
alike. A strap of Metal2 and Metal3, joined by two rows of Via2, runs over every device's emitter. A Metal2 lead 2 um
wide leaves it at the middle of the row and runs down past the base buses to the E port, so the tail current spreads
from the centre. Taken at 88 mohm/sq for both metals (the kit's Magic extraction rules), the strap of hbt_pair_max
has about 5 ohm from the lead to either end, and that of hbt_pair_typ well under 1 ohm. This is a hand estimate. No
simulation includes the wiring's resistance, since Magic extracts none in the wires to an npn13G2.

The ABBA order puts side P at both ends of the row, where the substrate ring is not shared. In signoff's pex of the
gallery this leaves CN with more capacitance to VSS than CP (3.11 against 2.87 fF in hbt_pair_min, 33.65 against
31.89 fF in hbt_pair_max), about 0.1% of a tank of 1 pF. No dummies are drawn.

A ptap guard ring (Activ, Cont and Metal1 600 nm wide, with pSD) surrounds the row at 500 nm from the devices' pSD
and is the VSS port, a Metal1 pin a quarter along its lower side, clear of the emitter lead. The buses run 2 um past
the ring at both ends, where their ports are placed: CP and BN at the left, CN and BP at the right, as the core's tank
halves sit. E is the lower end of the emitter lead.

The schematic cells/hbt_pair_X.spice holds one npn13G2 line per placed device in the row's order, with the substrate
terminal on VSS.

| cell | devices per side | Nx | order |
|---|---|---|---|
| hbt_pair_min | 2 | 1 | ABBA |
| hbt_pair_typ | 2 | 2 | ABBA |
| hbt_pair_max | 8 | 10 | ABBA repeated four times |

## Guard-ring check

`make ringcheck` runs src/dubtank/rules/guard_ring.py on every gallery cell whose design object names device groups.
The pair's design object names one group, "pair", that holds every npn13G2 by its cell and placement. The check reads
the GDS through KLayout over the whole hierarchy and takes as candidate rings the merged Activ under Metal1 outside
NWell. A group passes when every device's bounding box lies inside one hole of one candidate ring, and that ring

- lies wholly in pSD,
- carries Cont, and
- has no part more than 2 um from a Cont, so that no side is left untied.

The npn13G2 PCell draws a substrate ring of its own (Activ and pSD with no Cont and no Metal1), which therefore never
counts as a guard ring. A missing or unreadable GDS, a GDS without Activ, pSD, Metal1 or Cont, and a group with no
devices are errors of one line. The planted fault tests/faults/guard_ring_deleted.patch removes the ring's shapes
from the pair, and signoff's faults check of signoff/gallery.toml expects `make ringcheck` to fail on it.

## Bench

benches/pair_gm.sp biases the pair with ideal sources at the typical corner (27 C, `.lib cornerHBT.lib hbt_typ`):

- a 1.2 mA tail current source from E to ground
- each collector fed from 1.5 V through 1 H, with a 0 V source that measures its current
- each base fed from 1.1 V through 1 H and coupled to the opposite collector through 1 uF
- a 1 A AC current into CP and out of CN

From 1 MHz up the inductors are open and the capacitors a short. Multiplying both by ten moved c_node_ff of
hbt_pair_typ by 2e-5 fF and no other figure. The differential admittance is Y_diff = 1 / (V(CP) - V(CN)). A shunt Y on
each node gives Y_diff = Y / 2, so the deck prints

- g_diff = Re(Y_diff) at 2.45 GHz
- c_node_ff = 2 Im(Y_diff) / omega at 2.45 GHz, the capacitance that the pair adds to each tank node
- the hand value -gm/2 with gm = Ic / VT per side, from the operating point's Ic and VT = kT/q at 27 C (25.865 mV)
- the hand value with emitter degeneration, -gm / (2 (1 + gm re)), with re of one device read from the model
  (7.13 (4 / Nx) ohm) and divided by the devices per side
- Re(Y_diff) at 10 MHz
- g_core and c_node_core, the same two figures at 2.45 GHz with the core's first-cut coupling (0.18 pF from each
  collector to the opposite base, 20 kohm from VB to each base)

benches/pair_gm.py takes the cell's name, writes the deck into its own run folder (build/benches/pair_gm/CELL unless
--out is given) with the include path relative to that folder, runs it through dubtank.sim.run_deck and prints the
figures. tests/test_pair_gm.py runs it on the three gallery pairs.

## Figures

At 0.6 mA per side and 2.45 GHz, typical corner, ngspice-45. The differences are g_diff / hand value - 1.

| cell | devices per side | Nx | emitters per side | Ic per side (mA) | g_diff (mS) | -gm/2 (mS) | difference (%) | c_node_ff (fF) |
|---|---|---|---|---|---|---|---|---|
| hbt_pair_min | 2 | 1 | 2 | 0.5992 | -7.841 | -11.58 | -32.3 | 36.60 |
| hbt_pair_typ | 2 | 2 | 4 | 0.5993 | -9.231 | -11.58 | -20.3 | 59.57 |
| hbt_pair_max | 8 | 10 | 80 | 0.5992 | -11.10 | -11.58 | -4.19 | 853.8 |

| cell | -gm / (2 (1 + gm re)) (mS) | difference (%) | g_diff at 10 MHz (mS) |
|---|---|---|---|
| hbt_pair_min | -8.707 | -9.95 | -7.373 |
| hbt_pair_typ | -9.942 | -7.15 | -8.756 |
| hbt_pair_max | -11.49 | -3.40 | -11.12 |

With the core's first-cut coupling the series capacitor divides both the drive to the opposite base and the load
that the base puts on the tank node. These are the figures to size the core with, and the ones above are the limit of
direct coupling.

| cell | g_core (mS) | c_node_core (fF) |
|---|---|---|
| hbt_pair_min | -7.151 | 11.38 |
| hbt_pair_typ | -7.854 | 28.73 |
| hbt_pair_max | -0.7166 | 372.1 |

hbt_pair_max loads 0.18 pF with several hundred fF of base capacitance, so it is of no use at that coupling.

The figures were made at commit d98b220 by the commands below, from the top of the tree. The direct-coupling figures
read the same at commit 3178ed8.

    export PATH=$PWD/build/venv/bin:$PATH PYTHONPATH=src PDK=ihp-sg13g2
    python benches/pair_gm.py hbt_pair_min
    python benches/pair_gm.py hbt_pair_typ
    python benches/pair_gm.py hbt_pair_max

## Departure from -gm/2

The small pairs miss -gm/2 by more than 15% at every frequency, and the low-frequency value lies farther off than the
one at 2.45 GHz. The cause is the model's emitter resistance, not rb and Cpi. For hbt_pair_typ we ran the deck with
changed copies of the model and found:

- re is 14.26 ohm per device at Nx = 2, so gm re is about 0.15 per side. With re set to 1e-6 of its value, g_diff
  rose from -9.23 to -10.63 mS.
- The operating point of one device gives gm = 10.66 mS at 0.300 mA, 8% below Ic / VT. With the high-injection knee
  ikf removed the device gives 11.23 mS, so ikf takes about 5% and nf = 1.018 about 2%.
- rb is 34.6 ohm and Cbe 7.6 fF per device in the operating point, so omega Cpi rb is 0.004 at 2.45 GHz. In a sweep
  from 100 MHz to 10 GHz g_diff stayed within 0.5% of its 2.45 GHz value.
- Below about 100 MHz the model's self-heating (rth and cth, on by default) follows the signal and lowers the magnitude
  of g_diff to -8.76 mS at 10 MHz and -8.69 mS at 1 MHz. With selft = 0 it read -9.29 mS at both 10 MHz and 2.45 GHz.

The test therefore compares g_diff at 2.45 GHz, where the tank runs and self-heating no longer follows the signal,
with the degenerated hand value within 15% for all three pairs. It also holds that twice that value (a lost factor of
2) and its negative (a wrong sign) lie outside 15%. Against -gm/2 itself only hbt_pair_max is within 15%. The same
comparison for hbt_pair_min and hbt_pair_typ stays in the test as an expected failure and is listed in
signoff/pending. The core's sizing should take g_diff from this table, or at least the degenerated value, and not
-gm/2.

## Node capacitance

For hbt_pair_typ the zero-bias junctions of the model at Nx = 2 give 2 (cje + cbeo) + 8 (cjc + cjep + cbco) + 2 cjcp
= 44 fF per node. The base-collector capacitances count four times, because each one sits between two nodes that
swing in antiphase and each node holds one on its own side and one on the other. Forward bias and gm tf raise Cbe
from 4.3 to 7.6 fF per device, about 7 fF more per node. The simulated 59.6 fF lies above that, and the test takes 40
to 80 fF as plausible, which rejects a lost or doubled factor of 2. For hbt_pair_max the same zero-bias sum is 852 fF
against 854 fF simulated. For hbt_pair_min it is 22.7 fF against 36.6 fF simulated. An independent review traced the
difference with changed copies of the model: without rb the figure falls to 28.9 fF, so about 8 fF comes from the
phase that rb and Cbe give the transconductance, and most of the rest is the forward-biased Cbe with gm tf (26.7 fF
summed from the operating point's junction values).

The bench runs the schematic, so the drawn wiring is not in these figures. signoff's pex of the gallery cells finds
20.5, 25.3 and 248 fF of wiring capacitance in hbt_pair_min, hbt_pair_typ and hbt_pair_max, summed over every net,
and no wiring resistance, since Magic extracts none in the wires to an npn13G2.
