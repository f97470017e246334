# dubtank

dubtank draws RF tank parts for the IHP SG13G2 PDK from a few targets and takes them through sign-off. The first parts
are a square or octagonal spiral inductor on TopMetal2 with a TopMetal1 underpass, a cross-coupled npn13G2 pair in
its guard ring, the sg13_lv_nmos tail mirror with the base bias, the poly resistors that feed the bases and cap_cmim
arrays. A trimmed npn13G2 LC VCO core for
2.40 to 2.50 GHz will be built from these parts.

## Commands

| command | what it does |
|---|---|
| `make` | builds every layout and netlist from source into build/, with each spiral's own extracted netlist, and the tank spiral for specs/vco_core.toml (build/tank/tank.json) |
| `make check` | runs pytest, the re-measure check, our wide-line, guard-ring and latch-up checks on every gallery cell and every signoff configuration |

`make views` refreshes the committed schematics in cells/ and the spiral model in models/ from a fresh build.
`.ci/run` installs the system packages that CI needs, prints signoff/pending and runs `make check`.

Both commands set up their own Python. They create build/venv from the first `python3.11` on the PATH that has venv,
install the project with its test extra from pyproject.toml into it and run every target there. A python3.11 without
ensurepip (Debian 12's on Debian 13, where `.ci/run` installs it) takes pip from Debian's python3-pip-whl. The
environment is made again when pyproject.toml changes or its Python is gone. The system python3 is never installed
into, so a python3 that refuses pip installs (PEP 668) does no harm. To use the library by hand, run `make venv` and
put build/venv/bin first on the PATH.

## Packages

| package | contents |
|---|---|
| dubtank.kit, dubtank.stack | the kit's location and rule table, and the metal and oxide stack from its ITF file and process specification |
| dubtank.inductor | spiral geometry, Jenei's Ls, the Greenhouse summation, the Yue model, the searches, the optimiser and the model writer |
| dubtank.layout | the generators (spiral, hbt_pair, mirror, resistor, mim_array, guard ring) and their shared drawing helpers (draw.py: via arrays, contact rows, substrate ties, ports), the kit's PCells read at build time (kitcells.py), the design objects, the re-measure and connectivity checks, the GDS loader and a GDS XOR |
| dubtank.rules | our wide-line, guard-ring and latch-up checks |
| dubtank.gallery | the gallery cells and the commands that build, extract and re-measure them |
| dubtank.vco | the core's targets and its tank |
| dubtank.sim, dubtank.cli | ngspice runs, and the `dubtank` command |

## Gallery

The gallery holds each generator at its smallest, a typical and its largest allowed parameters, and signoff judges
every cell (signoff/gallery.toml). Each generator returns its cell with its ports, and the design object that drew
the cell writes the schematic with the ports as its pins, in order. One cell of any generator is drawn by name from
its parameters, in um:

    python3 -m dubtank.gallery draw spiral l_tank shape=square n=3.25 w=10 s=5 d_in=100

This writes build/gds/l_tank.gds and build/cells/l_tank.spice. A spiral has these ports:

| port | layer | direction | place |
|---|---|---|---|
| LA | TopMetal2 | inout | outer end, on the stub past the IND edge |
| LB | TopMetal1 | inout | inner end, through the underpass, on the stub past the IND edge |
| VSS | Metal1 | ground | middle of the substrate tie |

An hbt_pair is drawn from the number of npn13G2 per side (even, 2 to 8) and the Nx of each (1 to 10, the range of
the kit's PCell):

    python3 -m dubtank.gallery draw hbt_pair q_pair per_side=2 nx=2

The devices are the kit's npn13G2 PCell, generated through KLayout from the kit under `$PDK_ROOT` at build time and
never copied into the repository. They stand in one row in ABBA order, so both sides share one centroid, and
neighbours share the substrate ring that the PCell draws. The collectors are joined on two Metal3 buses above the row,
the bases on two below, and the emitters on a strap of Metal2 and Metal3 with a lead from the row's middle. The
nearer collector bus (CP) pairs with the farther base bus (BN) in the core's cross-coupling, so that both loops carry
the same metal. A closed ptap ring (Activ, pSD, a row of Cont and Metal1 on each side) surrounds the row, and its
Metal1 is the VSS port.

| port | layer | direction | place |
|---|---|---|---|
| CP, BN | Metal3 | inout | left ends of the nearer collector bus and the farther base bus |
| CN, BP | Metal3 | inout | right ends of the farther collector bus and the nearer base bus |
| E | Metal2 | inout | lower end of the emitter lead, below the base buses at the row's middle |
| VSS | Metal1 | ground | a quarter along the guard ring's lower side |

A mirror is the core's sg13_lv_nmos tail with its reference and the base-bias branch, drawn from the tail's unit
count against the reference's one (ratio, even, 12 to 20), the fingers per unit (1 to 4), the finger width (0.3 to 10
um on a 10 nm multiple, 10 unless set) and the gate length (0.5 to 10 um, 2 unless set):

    python3 -m dubtank.gallery draw mirror tail ratio=16 fingers=2

A unit must have W/L of at least 10, or its VGS lifts VB too close to VTANK. At the slow cold crossing
(ss, hbt wcs, -40 C, VTANK 1.425 V), even a unit at this bound (mirror_min) lifts VB above VTANK, so that case fails.

Every unit is the kit's nmos PCell. One row holds a dummy, half the tail, a diode replica, the reference, a diode
replica, the other half and a dummy, so the tail and the reference share one centroid. A cascode (3 by 1 um) holds
the reference's drain near the tail's, and a replica npn13G2 of Nx = 1 sits on the replicas with its base on VB, so
that VB is the replica's VBE above the tail's VGS. IREF flows into VB, which is the mirror's input node. A cap_cmim
from VB to VSS, below the buses, keeps the bias loop stable, sized at 1.4 fF per um2 of gate on the tail's gate node.
A closed ptap ring surrounds the cell, and `make ringcheck` checks that it surrounds the tail group. doc/mirror.md gives the design
and its figures.

| port | layer | direction | place |
|---|---|---|---|
| VB | Metal3 | input | right end of the farthest bus; IREF flows in, and the bases are fed from it |
| TAIL | Metal3 | inout | left end of the middle bus, the tail's drain |
| VTANK | Metal2 | supply | upper end of the replica npn13G2's collector lead |
| VSS | Metal1 | ground | the guard ring's lower side, at its left end |

A resistor is the kit's rppd or rhigh PCell, which feeds VB to a base, drawn from its kind, width, length, bends and
stripe space in um within the kit's own ranges:

    python3 -m dubtank.gallery draw resistor r_feed kind=rppd w=1 l=77.6

The PCell draws the EXTBlock and, for rhigh, the nSD that Magic's own resistors lack, and the generator refuses a
device without them. A bent resistor's stripes must stand close enough for their implants to merge (a space of at most
twice Rppd.b or Rhi.c). The schematic's comment gives the kit's typical value at 27 C (doc/resistor.md).

| port | layer | direction | place |
|---|---|---|---|
| A, B | Metal1 | inout | past each contact pad |
| VSS | Metal1 | ground | the ptap strip on the resistor's left |

A mim_array is a grid of identical cap_cmim units of one side (1.145 um or more, 1.915 um unless set) in binary or
other weights, each weight one capacitor in common centroid, with a ring of dummy units and a ptap ring:

    python3 -m dubtank.gallery draw mim_array fine_bank weights=1,2,4

Its ports are T0, T1, ... (top plates) and B0, B1, ... (bottom plates) on Metal3 and VSS on the tie ring
(doc/mim_array.md).

The trim_cell generator of the plan is not built yet and is listed in signoff/pending.

## Spiral

A single spiral is drawn and modelled with the console script `dubtank` (or `python3 -m dubtank`):

    dubtank spiral --shape square --n 3.25 --w 10 --s 5 --din 100 --f 2.45e9 --temp 27 --gds spiral.gds

It prints d_out, the drawn length l, the Yue model (Ls, Rs at f, Cs, Cox, CSi, RSi and Q) and the self-resonance
f_srf, or JSON with `--json`. `--shape octagon` draws the octagon. Sizes are in um. doc/geometry.md defines the
shapes and doc/spiral_model.md describes the model.

## Optimiser

`dubtank optimize` finds the spiral of highest Q for an inductance at a frequency within an outer diameter:

    dubtank optimize --l0 2.5e-9 --f 2.45e9 --dout-max 250 --n 1:6:0.25 --w 2:30:1 --s 2:10:1 --shape square

L0 is in H, f in Hz and sizes in um. Each of n, w and s is a range LO:HI:STEP, and n moves in quarter turns. For every
point of the grid a binary search (binary-search paper, Section 4) from 0 to 500 um finds the d_in at which Jenei's Ls
reaches L0. It returns the upper end of its last 1 um bracket, where the paper's last midpoint can lie up to 1 um
below the root, and the answer is rounded up to the 5 nm grid. The design of highest Q is printed with four
runners-up, or as JSON with `--json` (best, runners_up and the count of Ls evaluations). The self-resonance must lie
at least `--srf-ratio` times f (3 unless set), and `--rs-max` and `--cs-max` add limits on Rs and Cs. On the kit's
stack the TopMetal2 rules apply (w and s of at least 2 um, s of at least 5 um beside w above 5 um, w of at most 30
um), d_out is at most 380 um (GFil.i) and the generator must be able to draw the result. `--stack paper_example`
selects the process of the paper's example (data/stacks/paper_example.toml), which brings only its own ranges.

Jenei's Ls reads below the Greenhouse summation of the drawn segments, by a few percent for a square and by 7 to 24%
for an octagon (doc/jenei_greenhouse.md), so an octagon sized for L0 is drawn with more inductance. The paper's
example, the optimiser's speed and the first tank of the VCO are in doc/optimiser_study.md.

## Tools

The project needs Python 3.11 with venv (the Makefile installs gdstk, klayout, numpy, scipy, spicelib, pytest and
matplotlib into build/venv), ngspice, Magic, KLayout, pdftotext (poppler-utils) and the IHP SG13G2 kit under
`$PDK_ROOT`. The Makefile sets `PDK=ihp-sg13g2`.

Sign-off is the machine's `signoff` command. Only a run whose last line reads SIGNOFF PASS is signed off. A run that
ends SIGNOFF OPEN has failed items that are all listed in signoff/pending, the one list of what is not met or not built.

## Spiral model and extraction

Magic cannot extract an inductor, so each gallery spiral has its own extracted netlist, built by `make` from its GDS
as re-measured. It holds the inductor2 subcircuit of models/inductor2.spice (Ls, Rs and Cs) and the shunt branches to
VSS, and signoff pex judges it. The benches benches/spiral_ac.sp and benches/spiral_oct_ac.sp compare an ngspice AC
run of the typical square and octagon with the closed-form model at every corner. tests/test_q_invariant.py compares Q
and the self-resonance of both shapes with ngspice over a grid at 27 and 85 C (doc/q_invariant.md).

## Spiral LVS

The kit's KLayout LVS deck, which signoff runs on a cell holding an inductor2, extracts our spirals with the right w and
s but with d = 0 and one turn, whatever was drawn. No true schematic can match, so LVS of a spiral stays open in a
'tool:' row of signoff/pending. Two checks of our own stand beside it: the re-measure check reads shape, n, w, s and
d_in back from the GDS and compares them with the generator's request, and the connectivity check traces LA to LB
through the inner TopVia2 array. doc/geometry.md defines the sizes.

## Guard-ring check

`make ringcheck` runs our own check, src/dubtank/rules/guard_ring.py, on every gallery cell whose design object names
device groups. It finds a closed ring of tie diffusion with its Metal1 and contacts around each group in the GDS
(doc/hbt_pair.md).

## Latch-up check

`make latchup` runs our own LU.b script, src/dubtank/rules/latchup.py, on every gallery GDS. Every part of an N+ area
outside an NWell must lie within 20 um of a substrate tie, and a GDS that cannot be read fails.

## Wide-line check

The kit's DRC deck runs TM2.bR (5 um beside TopMetal2 wider than 5 um over a run above 50 um) only as a recommended
rule and outside the IND area, and its wide-line rules miss a gap between two wide lines. `make wideline` runs our own
script, src/dubtank/rules/wide_line.py, on every gallery GDS. It checks M1.e, M1.f, Mn.e, Mn.f and TM2.bR with the
kit's values, inside the IND area too, and fails on a GDS that it cannot read.
