# cap_cmim unit arrays

The trim banks switch binary weights of one MIM unit, so we draw each bank as an array of identical cap_cmim units.
The unit count makes the ratios only while every bottom plate is held at AC ground. With the off plates floating, the
coupling between bottom-plate nets makes the 7-bit ladder of mim_array_typ and mim_array_max fall in capacitance from
code 63 to 64, which fails the monotonic row. src/dubtank/layout/mim.py places the kit's cmim PCell on one regular
grid. Each weight is one capacitor, whose units have their top plates joined (port Tk) and their bottom plates joined
(port Bk). The units of each weight are spread in point symmetry about the array's centre, so every weight shares the
array's centroid, and a weight of 1 takes the centre cell. A complete ring of dummy units with both plates on VSS
surrounds the array, and a closed ptap ring surrounds the dummies.

Each unit's top plate rises through the PCell's Vmim to TopMetal1, drops through TopVia1 to Metal5 and lands on its
weight's Metal4 track in the channel above its row. The bottom plate leaves on Metal5 to the channel below. The T
tracks run to Metal3 buses on the left of the ring and the B tracks to buses on the right, where the ports are.

| cell | unit side (um) | unit (fF) | weights | grid with dummies | area (um2) |
|---|---|---|---|---|---|
| mim_array_min | 1.145 | 2.150 | 1 | 3 x 3 | 342.98 |
| mim_array_typ | 1.915 | 5.807 | 1, 2, 4 (the fine bank) | 5 x 5 | 1701.3 |
| mim_array_max | 1.915 | 5.807 | 8, 16, 32, 64 (the coarse bank) | 12 x 14 | 9437.6 |

The least side is 1.145 um and not MIM.a's 1.14 um, because MIM.f's least area of 1.30 um2 needs 1.1402 um, which
the 5 nm grid rounds up. The typical unit is the grid side nearest the fine unit Cf of about 5.8 fF. Below a side of
about 2.4 um the kit's PCell draws TopMetal1 1.26 um wide, under TM1.a, so the generator widens it to 1.64 um.

## Ports

| port | layer | direction | description |
|---|---|---|---|
| T0, T1, ... | Metal3 | inout | top plates of each weight, left of the ring |
| B0, B1, ... | Metal3 | inout | bottom plates of each weight, right of the ring |
| VSS | Metal1 | ground | the tie ring and every dummy plate |

## Capacitance

The process specification gives the MIM's area and fringe densities (SG13G2 process specification, section 2.12),
1.5 fF/um2 and 40 aF/um. A unit of side a is therefore 1.5 a^2 + 0.16 a fF, and a weight of n units n times that.
The kit's cap_cmim model uses the same area and perimeter terms, so an ngspice AC run of each schematic at 1 MHz
(`.lib cornerCAP.lib cap_typ`) gives the hand values to the digits shown.

| cell | weight | hand (fF) | ngspice (fF) |
|---|---|---|---|
| mim_array_min | 1 | 2.1497 | 2.1497 |
| mim_array_typ | 1 | 5.8072 | 5.8072 |
| mim_array_typ | 2 | 11.6145 | 11.6145 |
| mim_array_typ | 4 | 23.2289 | 23.2289 |
| mim_array_max | 8 | 46.4579 | 46.4579 |
| mim_array_max | 16 | 92.9158 | 92.9158 |
| mim_array_max | 32 | 185.8316 | 185.8316 |
| mim_array_max | 64 | 371.6632 | 371.6632 |

tests/test_mim.py repeats this comparison for every weight of the three cells within 10%, reads the two densities
from the kit's copy of the specification, and counts the units of each weight. At 10% the capacitance alone would
not see one unit missing from the 64, so the unit count is the test that does.

## Wiring

The wiring adds to each weight. In signoff's pex of the three cells the wiring capacitance is 7.354, 57.902 and
735.3 fF (the figure CELL.wiring_fF of `make check` on the tree of the commit that adds this note). Read from the
extracted netlists of a scratch run of signoff drc, lvs and pex over the same cells, the tracks add 6.8, 6.0 and 5.5%
to the three weights of mim_array_typ and 9.2, 5.9, 5.5 and 5.7% (4.26, 5.51, 10.2 and 21.3 fF) to the four of
mim_array_max. The coarse bank's C1/C0 therefore reads about 3% low and C3/C0 about 3.2% low. Neighbouring bottom
plate nets of mim_array_max also couple through their Metal4 tracks, 0.3 um apart, and the Metal3 buses (93 fF from
B2 to B3 and 65 fF from B1 to B2), and the largest weight's bottom plate has 107.5 fF to VSS, which adds to the
off-state capacitance of its switch. These four figures were read again from the extracted netlist of `make check`. A 3% error on 64 Cf is about 2 Cf, more than one step of the 7-bit ladder, so the
trim cell must weigh these figures against the monotonic and step_max rows. This is open in signoff/pending as
study:mim_array_wiring.

The capacitance table came from `python -m pytest tests/test_mim.py`, which prints nothing, so the values were read
from its ngspice runs once on the working tree of this change.
