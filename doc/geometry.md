# Spiral geometry

A spiral is described by its shape (square or octagon), the number of turns n, the trace width w, the space s between turns and the inner
diameter d_in. n is a multiple of 0.25 and at least 1. Sizes are in um on the kit's 5 nm grid. The definitions below are
the only ones in the project: the generator draws from them (src/dubtank/inductor/geometry.py), the re-measure check
reads them back from the GDS, and the inductance formulas use the same n, w, s and d_in.

![Square spiral with n = 2.25, w = 10 um, s = 5 um and d_in = 30 um](figures/square.svg)

## Square spiral

The turns are 4n straight TopMetal2 segments, so a quarter turn is one segment. They are numbered from the inner end E
outwards, and each one turns left from the one before. Segment k has the centreline length

    l_k = d_in + w + floor(k / 2) (w + s)

measured between the centres of its corners, so the two innermost segments are d_in + w long and every following pair is
one pitch (w + s) longer. The total length of the turns is l = sum of l_k, without the leads.

- d_in is the clear space between segment 0 and segment 2, the first pair of parallel segments half a turn apart. The
  hole is d_in wide in that direction and d_in + w + s in the other, because the spiral steps out by one pitch per turn.
- s is the clear space between segment k and segment k + 4, one turn further out.
- d_out is the larger extent of the turns, edge to edge. For whole turns it is d_in + 2nw + 2(n - 1)s + (w + s), the
  last term again being the spiral's step.

The inner end E is the centre of a w by w pad that holds the TopVia2 array. The TopMetal1 underpass, w wide, runs from
the pad straight down across the turns to port LB. The last segment continues past the outer corner as the lead to port
LA, so LA leaves the spiral on the side that n sets: bottom for whole turns, right for n + 0.25, top for n + 0.5 and left
for n + 0.75.

## Octagonal spiral

![Octagonal spiral with n = 2.25, w = 10 um, s = 5 um and d_in = 30 um](figures/octagon.svg)

The octagon is the square spiral with every corner but the outer one cut at 45 degrees. Its orthogonal sides lie on the
square spiral's lines, so n, w, s, d_in, d_out, the IND area and both leads mean exactly what they mean for the square.
It has 8n - 1 segments, numbered from E outwards: the even ones are the square's sides and the odd ones are the cuts.

- A cut at a corner where sides of centreline length L1 and L2 meet takes (L1 + L2) / 2 / (2 + sqrt 2) off each side,
  which turns a square of side L into a regular octagon. The cuts of the innermost turn are snapped to the grid, and
  each cut further out lies one diagonal pitch further out, so every diagonal space is the same.
- A diagonal edge lies on x + y or x - y equal to a multiple of 5 nm, so every vertex is on the grid and every diagonal
  is exactly 45 degrees. Measured along an axis, a diagonal is w sqrt 2 wide to the nearest grid step and its space is
  s sqrt 2 rounded up, so a diagonal is up to 1.8 nm narrower or wider than w and never closer than s.
- At w = 30 um the diagonal is kept one grid step narrower (42.42 um along an axis, 29.996 um wide), because a 135 degree
  bend between a 30 um side and a diagonal less than a grid step narrower leaves slivers that the kit's Slt.c check
  reports.
- E lies further along segment 0 than in the square, where the pad clears the turn below its lower left corner by s.
  The underpass runs down from there and crosses only orthogonal sides, each in a w by w square.
- The length l is the sum of the drawn centreline segments, from E to the outer corner. It follows the circular-inductor
  paper's length of an eight-sided spiral (Section 3), l = 8 n d_avg tan(pi/8) with d_avg = (d_out + d_in) / 2. A scan
  of whole turns from n = 1 to 6 over the generator's range (w from 2 to 30 um, d_in in 5 um steps to 380 um) found
  the two within 3.7% at n = 1, 1.8% at n = 2 and 1.2% from n = 3. The largest differences are for 2 um lines around
  a large hole. The same expression with four sides gives the square's drawn
  length exactly for whole and half turns.

The cuts narrow the hole at its corners, so an octagon needs a larger d_in than the square of the same w and s. The
generator measures the drawn trace's own spaces and refuses a hole with any space below s (the smallest is d_in =
3.305 um for w = s = 2 um), and it refuses a hole where the via pad reaches the first cut (d_in below about 30.05 um
at w = 30 um). Because the cuts are snapped, the second limit steps back and forth at its edge for many w (at w = 5
um, s = 2 um, d_in = 4.585 um is drawn, 4.59 um refused and 4.595 um drawn). The optimiser drops a design that the
generator refuses, and the next design of the grid takes its place.

The re-measure check reads an octagon as one TopMetal2 polygon whose outline runs from the lead's cut at the IND edge
to E and back. Each segment is a pair of antiparallel outline edges, so w is the distance between their lines, s the
distance to the segment eight further out and d_in the distance between segments 0 and 4. A diagonal is compared with
its drawn width and space. No size fixes where the cuts and E lie, so the length of every centreline segment is
compared with the request's as well. A spiral that winds to the right fails for both shapes, because the mutual
inductance of two tank spirals is signed by the winding.

## Length for the search

The search for d_in needs the length as a continuous function of d_in from 0, so it uses the drawing without the grid
(src/dubtank/inductor/geometry.py, formula_length_um). For the square this is the sum of l_k above, exactly the drawn
length. For the octagon it is the square's length less the pad's offset along segment 0 and less (2 - sqrt 2) times
the sum of the cuts, each cut taken unsnapped and (2 - sqrt 2)(w + s) larger than the one a turn further in, which
puts the diagonals one pitch apart. A scan of 55,251 allowed octagons from n = 1 to 6 with w from 2 to 5 um found the
formula length within 2.3e-4 of the drawn length, the largest at n = 6, w = 2 um, s = 5 um and a small d_in, because
the snapped diagonal pitch adds up turn by turn. tests/test_optimize.py holds 3e-4. An octagon whose drawn Ls falls
below L0 in this way is refused by the optimiser. d_out - d_in, the underpass crossings and the lead lengths follow
from n, w and s alone and equal the drawing's exactly (tests/test_optimize.py).

## Recognition layers

The IND area (27/0) is the bounding box of the turns widened by 10 um. It carries the kit's inductor2 markers: IND pins
(27/2) with texts LA and LB (27/25) where the leads cross its edge, and the text inductor2 (63/0). The PWell block and the
no-fill layers from Activ to TopMetal2 cover the same area, as in the kit's own inductor cell. A ptap strip labelled VSS
on Metal1 is placed 2 um to the left of the IND area as the substrate tie. Ports LA (TopMetal2) and LB (TopMetal1) are
labelled on 2 um stubs outside the IND area.

## Limits of the generator

| limit | value | source |
|---|---|---|
| w | at least 2 um | TM2.a |
| s | at least 2 um | TM2.b |
| s where w is above 5 um | at least 5 um | TM2.bR, applied at any run length |
| w | at most 30 um | Slt.c, wider TopMetal2 needs slits |
| d_in | at least s | TM2.b, the notch inside the first turn |
| IND area | at most 400 um on a side | GFil.i, the largest GatPoly no-fill area |

A request outside these limits is refused with the rule's name. The kit's values are read from its DRC rule table at run
time.
