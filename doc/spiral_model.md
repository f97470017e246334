# Spiral model

Every spiral is simulated with the Yue pi model as the binary-search paper gives it in Section 2. The series branch
(Ls, Rs and Cs between LA and LB) is the subcircuit inductor2 in models/inductor2.spice, which is the name that the
kit's LVS deck gives an IND-marked spiral. The shunt branch at each end (Cox in series with CSi parallel to RSi) goes to
the substrate node VSS as ordinary parasitic elements beside the instance. The sizes n, w, s and d_in and the drawn
length l are those of doc/geometry.md, so the model and the generator share one definition.

## Elements

| element | value | notes |
|---|---|---|
| Ls | Jenei's closed form | l is the drawn length of the turns, not the paper's expression |
| Rs | rho l / (w t_eff) with t_eff = delta (1 - exp(-t / delta)) | TopMetal2 turns and outer lead, plus the TopMetal1 underpass |
| Cs | crossings w^2 eps_ox12 / t_ox12 | crossings of the underpass as drawn |
| Cox | l w eps_ox / (2 t_ox) at each end | oxide from TopMetal2 to the substrate |
| CSi | l w C_sub / 2 at each end | data/substrate.toml |
| RSi | 2 / (l w G_sub) at each end | data/substrate.toml |
| Clead | area capacitance of the outer lead (LA) and the underpass (LB) to the substrate | not in the paper |

The stack comes from the kit's ITF file and process specification through src/dubtank/stack.py. The paper prints
Rs = rho / (w t_eff), which is not a resistance, and we use rho l / (w t_eff) as Yue's model and the units need.

Some choices differ from the paper and are worth knowing:

- The paper's l = (4n + 1) d_in + (4 N_i + 1) N_i (w + s) describes another drawing. Within the generator's range it
  differs from ours by up to 62% (215 um against 560 um at n = 1.75, w = 30 um, s = 5 um, d_in = 5 um), and by 25%
  for spiral_sq_min, so Jenei's Ls takes the drawn l. At n = 1 the M+ term is zero, since its factor n - 1 vanishes
  and d+ is 0/0.
- The paper takes N_i overlaps for Cs. Our underpass runs straight down from the inner end and crosses one segment per
  turn beyond the first, so whole turns give n - 1 crossings. The count is taken from the drawn boxes.
- Rs is taken at one frequency f (2.45 GHz in the gallery and the core). An operating point therefore sees the
  skin-effect value, about twice the DC resistance of spiral_sq_typ. At 2 mA that moves the tank node by under 10 mV.
- The model file computes Rs in ngspice from temper and the bench's rtm2, so a run at another corner needs no new
  netlist. The resistivity follows TC1RSTM2 (3800 ppm/K) and TC1RSTM1 (3700 ppm/K) from 27 C, and the skin depth
  follows the resistivity. rtm2 scales both top metals, as the specification's corners state. A bench that does not
  define rtm2 fails in ngspice.
- Ls covers the turns only, while Rs and Clead include the outer lead and the underpass. The leads' own inductance is
  left out. For spiral_sq_typ a straight-bar estimate puts it near 2% of Ls, and for spiral_sq_min, whose turns are
  24 um long, it exceeds Ls. The core's extraction is to add the leads from the Greenhouse sum (unbuilt:spiral_coupling).
- The leads' capacitance goes straight to VSS, without the substrate's loss, and the Q formula takes the outer lead's
  capacitance into Cp, so that it describes the same one-port as the netlist.
- The shunt branches count area only. Fringe capacitance is left out, which matters for the narrowest lines (see
  Checks below).

## Substrate

The kit gives the bulk resistivity RSBLK (50 ohm cm, process specification, section 2.13) but no substrate model. We
take a uniform slab of that resistivity and silicon's permittivity with an assumed current depth of 100 um, so
C_sub = 1.054e-3 fF/um2 and G_sub = 2e-8 S/um2. The depth is an assumption and has not been fitted to a measurement.
The loader refuses a file whose values do not follow from its resistivity, permittivity and depth, or whose
resistivity differs from the kit's RSBLK target. The RSBLK spread of 37.5 to 62.5 ohm cm is not part of the
specification's corners, so the substrate loss is modelled at its typical value only. At its ends the closed-form Q
at 2.45 GHz moves by -0.8% and +0.6% for spiral_sq_typ and by -9.6% and +7.7% for spiral_sq_max, and halving or
doubling the depth moves the Q of spiral_sq_typ by -0.7% and +1.2%. The kit gives no temperature coefficient for
RSBLK either, so C_sub and G_sub keep their 27 C values at -40 and 85 C, although the resistivity of a lightly doped
substrate changes with temperature. signoff/pending keeps both open as study:substrate_spread until the core's
spirals are checked against them.

## Netlists

| file | written by | contents |
|---|---|---|
| models/inductor2.spice | `python3 -m dubtank.inductor.subckt` | the inductor2 subcircuit with the kit's stack values |
| cells/spiral_*.spice | `python3 -m dubtank.gallery build` | schematic: the instance with values from the request |
| build/extracted/spiral_*.spice | `python3 -m dubtank.gallery extract` | instance and shunt branches from the GDS as re-measured |

The extraction reads each GDS back with measure.py and builds the model from the measured n, w, s and d_in, so a
drawing error reaches the simulated values. A quarter turn short changes nr_r, which signoff pex then refuses as no
extraction of the schematic. The instance carries the kit's sizes for LVS and the values the model needs:

    XL1 LA LB VSS inductor2 w=10u s=5u d=100u nr_r=3.25 ls=2.395967e-09 cs=3.889518e-15 l2=1.987000e-03 l1=6.200000e-05 f=2.450000e+09

## Gallery values

At 2.45 GHz, 27 C and rtm2 = 1, from `python3 -m dubtank spiral ... --json` at commit 634c9fd. Cox,
CSi and RSi are per end, and Q is taken with LB grounded. The octagon is modelled exactly as the square, with its own
drawn length l in Jenei's Ls and in the area of Cox and CSi.

| cell | n | d_out (um) | l (um) | Ls (nH) | Rs (ohm) | Cs (fF) | Cox (fF) | CSi (fF) | RSi (kohm) | Q | f_srf (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| spiral_sq_min | 1 | 10 | 24 | 0.004313 | 0.6574 | 0 | 0.0763 | 0.0253 | 2083 | 0.101 | above 200 |
| spiral_sq_typ | 3.25 | 210 | 1970 | 2.396 | 4.601 | 3.89 | 31.3 | 10.4 | 5.076 | 7.72 | 29.4 |
| spiral_sq_max | 4 | 380 | 3640 | 3.727 | 2.881 | 35 | 174 | 57.5 | 0.9158 | 11.1 | 9.12 |
| spiral_oct_min | 1 | 11.305 | 23.9 | 0.004277 | 0.6563 | 0 | 0.076 | 0.0252 | 2092 | 0.1 | above 200 |
| spiral_oct_typ | 3.25 | 210 | 1626 | 1.795 | 3.834 | 3.89 | 25.8 | 8.56 | 6.151 | 7.05 | 36 |
| spiral_oct_max | 4 | 380 | 3020 | 2.723 | 2.421 | 35 | 144 | 47.7 | 1.104 | 12.2 | 11.2 |

## Self-resonance

The self-resonance is the lowest frequency where the closed-form Q with LB grounded falls to zero, as the
circular-inductor paper defines it in Section 4. Rs is retaken at every frequency of the search, so it follows the skin
depth. src/dubtank/inductor/resonance.py brackets the zero with a geometric scan from 100 MHz to 200 GHz and refines it
with Brent's method to a relative 1e-9. `dubtank spiral` prints it as f_srf at the run's temperature and rtm2, and gives
null in the JSON for a spiral that does not resonate below 200 GHz, such as spiral_sq_min.

Near the self-resonance 1/(omega CSi) is well below RSi, so each shunt branch acts as Cox in series with CSi. With that
series value, Cs and the outer lead's Clead in Ctot, the lossless 1/(2 pi sqrt(Ls Ctot)) lies 0.02% to 0.6% above the
frequency found for the grid of doc/q_invariant.md and for spiral_sq_typ and spiral_sq_max.

## Checks

- signoff pex judges the extracted netlists against the schematics and against Magic's capacitance of the whole cell.
  In the gallery's signoff run of commit 02317d8 (the `make check` on 2 cores in doc/ci_time.md) our netlists held
  0.4725, 87.35 and 492.4 fF against Magic's 0.8426, 67.85 and 378.6 fF for the min, typ and max spirals. signoff
  counts Cox and CSi as one sum although they sit in series. The smallest spiral held only 0.20 fF, under the
  required half, until the leads' capacitance was added, because its 2 um lines are mostly fringe, which the model
  leaves out. In the signoff pex run of commit 634c9fd the octagons held 0.4717, 72.77 and 413.6 fF against Magic's
  0.8422, 56.72 and 318.5 fF.
- The bench benches/spiral_ac.sp drives spiral_sq_typ at LA with LB on the supply and prints L and Q from an ngspice
  AC run at 2.45 GHz. Its post script computes the same one-port from the closed-form model at the corner's
  temperature and rtm2, and the gallery's rows spiral_l_model and spiral_q_model hold the difference under 0.1% at all
  five corners. The same run printed 0.0000% at each corner, with Q from 5.51 (slow) to 11.93 (fast).
  benches/spiral_oct_ac.sp does the same for spiral_oct_typ, held by spiral_oct_l_model and spiral_oct_q_model. Its
  first signoff run printed 0.0000% at each corner, with Q from 5.01 (slow) to 10.97 (fast).
- The gallery's fault spiral_model_tc_sign makes the model's resistivity fall with temperature. In the same run it
  moved Q by 37.4% at the slow corner, and spiral_q_model failed at four of the five corners.
- benches/q_invariant.py runs the extracted netlists of six geometries of each shape in ngspice at 27 and 85 C and
  compares Q below the self-resonance and the self-resonance itself with the closed form. tests/test_q_invariant.py
  runs the same grid and holds every miss to a row in signoff/pending. doc/q_invariant.md holds its figures, where
  the two agree to the rounding of the netlist's values, within 1e-6 relative.
- benches/jenei_greenhouse.py compares Jenei's Ls with the Greenhouse summation of the drawn segments
  (src/dubtank/inductor/greenhouse.py) for twelve geometries of each shape, and tests/test_jenei_greenhouse.py holds
  every point outside 10% to a row in signoff/pending. doc/jenei_greenhouse.md holds the figures. Jenei reads low for
  every point, by up to 10.5% for the squares and by 6.7 to 23.8% for the octagons.
- tests/test_jenei.py and tests/test_yue.py compare Ls, Rs, Cs, Cox, CSi and RSi with hand calculations at one
  geometry, and the paper's Q formula with the Q of the model's impedance. tests/test_subckt.py runs the model text
  that the generator writes in ngspice at three temperatures and rtm2 values against the closed form, for the typical
  and the smallest spiral. signoff's rebuilt check holds the committed models/inductor2.spice equal to that text.
