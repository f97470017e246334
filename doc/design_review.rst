Design review
=============

This is the review table of dubtank, and it is kept with the design. Every finding of the first four reviews of the
architecture (R1 to R26, and S1 to S5 of the second review) has a row with the case that fails, its severity, the fix
and the test or run that covers it. Where a part is not built yet, the row names the part and the ``signoff/pending``
key that holds it open, and the row is updated together with the part that closes it.

Findings R1 to R12
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 12 28 7 26 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - LVS of a spiral
     - signoff runs the kit's KLayout deck on a cell that holds inductor2. In this change the deck was run on the three
       gallery spirals. It extracts one inductor between LA, LB and VSS with the right w and s, but with d = 0 and
       nr_r = 1 for every spiral, although spiral_sq_typ is drawn with d_in = 100 um and n = 3.25. No schematic with
       the true sizes can match.
     - high
     - LVS of a cell that holds a spiral stays open in ``gallery:lvs:spiral_sq_*``, whose reason starts with 'tool:'.
       The re-measure check and the connectivity check stand in for it. Every other
       part of the core (banks, HBT pair, tail and mirror) gets a gallery cell of its own later, where Magic's LVS
       gates it.
     - The re-measure check (``src/dubtank/layout/measure.py``, run by ``make remeasure`` and by
       ``tests/test_measure.py``). The connectivity check (``src/dubtank/layout/connect.py`` with
       ``tests/test_connect.py``), added in this change. Held open by ``gallery:lvs:spiral_sq_*``.
   * - R2
     - Spiral counted twice in extraction
     - Magic's RC of the spiral metal beside inductor2 either shorts the 35 ohm reactance with 2 ohm of metal, so the
       core does not oscillate, or adds 60 to 100 fF a second time. That puts the frequency 2 to 3.5% low, more than
       one coarse step.
     - high
     - Magic extracts the core with the spiral metal inside IND removed. The spiral enters as inductor2 (Ls, Rs, Cs),
       and its shunt branches (Cox, CSi, RSi at each end) are written as explicit elements to VSS.
     - Part done. Each gallery spiral has its own extracted netlist (``python3 -m dubtank.gallery extract``), in which
       the spiral is only inductor2 and its shunt branches, and signoff pex passes on all three
       (doc/spiral_model.md). The same for the core is held open by ``unbuilt:extraction_resimulation``.
   * - R3
     - Re-measure compares measure.py with itself
     - A spiral drawn with n = 2.25 for a request of 2.50 reads 2.25 in both the GDS and the subcircuit written from
       it, so the check passes.
     - high
     - Fixed in this change. The check compares the GDS, as read back by measure.py, with the generator's request
       (the Spiral objects of ``src/dubtank/gallery.py``) and never with a second reading.
     - ``tests/test_measure.py`` with a quarter turn short at n = 1.25, 2, 2.5 and 2.75, one widened turn, a 5 nm
       step in s, a 10 nm step in d_in, no spiral, a missing TopVia2, and missing and garbled files. The planted fault
       is still open in ``fault:spiral_turns_rounded_down``.
   * - R4
     - CI time
     - 35 runs per bench at 3, 2 and 1 CPU-min, plus the fault re-runs, come to at least 385 CPU-min, or about
       190 min on 2 cores. CI must end within 60 min.
     - high
     - ``make check`` stays under about 100 CPU-min. cal is a post script on the tune run. The tune run stays under
       40 CPU-s and the startup run under 15 CPU-s. Times are recorded with the run that made them.
     - The wall and CPU time of ``make check`` are recorded in ``doc/ci_time.md`` with their run, from this change on.
       The bench CPU budgets come with the benches, which the ``vco_core:spec:*`` rows hold open.
   * - R5
     - Spiral Rs ignores temperature and metal spread
     - With 3800 ppm/K from 27 C, Rs is about 22% high at 85 C and 25% low at -40 C, and the TopMetal2 sheet
       resistance spreads by about 32% either way. A model at the typical value misjudges swing and VCE in the
       passing direction.
     - medium
     - Rs follows TC1RSTM2 and the RSTM2 spread from the kit's process specification, section 2.13. The locked
       corners carry rtm2.
     - Part done. ``src/dubtank/stack.py`` reads TC1RSTM2 (3800 ppm/K) and RSTM2 min, target and max (7.5, 11 and
       14.5 mohm/sq), with ``tests/test_stack.py``. Rs in ``src/dubtank/inductor/yue.py`` and in the inductor2 model
       follows temperature and rtm2 (``tests/test_yue.py``, and ``tests/test_subckt.py`` in ngspice at -40, 27 and
       85 C). The gallery's spiral_ac bench runs at all five corners. ``tests/test_q_invariant.py`` compares the
       closed-form Q and self-resonance with ngspice AC runs of six geometries of each shape at 27 and 85 C
       (96 Q points and 24 self-resonances, all within 1e-6, doc/q_invariant.md).
   * - R6
     - BSA edges
     - The paper's last midpoint differs from a sequential search by up to 1.96 um for 24% of roots. At n = 1 the d+
       term is 0/0 and the printed loop returns 250 um. DMAX taken from the outer limit is negative at 14,055 of the
       30,800 grid points.
     - medium
     - BSA returns the upper end of the final bracket, and the sequential search the first 1 um point at or above L0.
       M+ is zero at n = 1. There is no solution when DMAX < DMIN + ACCUR. A non-finite L is an error.
     - ``src/dubtank/inductor/search.py`` with ``tests/test_search.py``: BSA within ACCUR of the sequential search
       for 154 roots at and near 0 and 500 um and at n = 1, both answers in [root, root + 1 um) of the formula's own
       root, no solution just past either end or for a range shorter than ACCUR, a non-finite L as an error.
       ``tests/test_optimize.py`` sweeps with DMAX negative at most points of the kit's grid.
   * - R7
     - Calibration leaves its mismatch sample
     - Running ngspice 35 times per calibration either repeats one chip for all 30 samples or measures each code on a
       different chip.
     - high
     - The calibration reads the frequencies that the same tune run measured. A test must show that two samples differ
       and that one sample repeats.
     - Not built. ``unbuilt:calibration_routine``.
   * - R8
     - Wide-line TopMetal2 spacing
     - w = 10 um with s = 2 um passes the kit's deck, because TM2.bR is only recommended and skips IND, but it breaks
       the 5 um rule of the process specification.
     - medium
     - s must be at least 5 um where w is above 5 um, both in the generator and in the optimiser's floor. Our
       wide-line check applies inside IND too.
     - Part done. The generator refuses s below 5 um where w is above 5 um, naming TM2.bR, and refuses w or s below
       TM2.a or TM2.b (``tests/test_spiral.py``). Our wide-line check (``src/dubtank/rules/wide_line.py``) runs on
       every gallery cell in ``make wideline``, inside IND too, with ``tests/test_wide_line.py`` at w 5.00 and
       5.005 um and run 50 and 50.005 um. The optimiser drops a point with w above 5 um and s below 5 um before its
       search (``tests/test_optimize.py`` at w 4.995 to 5.01 um and s 4.99 to 5.005 um in 5 nm steps).
   * - R9
     - Memory of parallel runs
     - 8 runs at 4 GB exceed 24 GiB. A 10 us pnoise run that saves every node writes about 6 GB.
     - medium
     - Benches save only the vectors their figures need, and a run keeps at most 2 GB. Raw files are deleted after
       reading and are kept out of build/.
     - Not built. Peak memory is recorded with each bench. The benches are held open by the ``vco_core:spec:*`` rows
       and ``unbuilt:pnoise_bench``.
   * - R10
     - Optimiser speed claim
     - Over the 30,800-point grid, a numpy call is 5 to 10 times faster than the scalar loop, not 50, because most
       points leave the scalar loop after two evaluations.
     - low
     - The gate is the exact count of formula evaluations. Speed is measured and recorded, and gates nothing.
     - ``tests/test_optimize.py`` holds every search to 11 evaluations, plus one at the drawn d_in, over the
       paper's 30,800 points with DMAX at 500 um. doc/optimiser_study.md records the speed. Its run found the numpy
       sweep faster than the scalar loop by more than the review's estimate, because the scalar loop calls Python
       for every evaluation.
   * - R11
     - Steps too large
     - One step of the first plan held two whole signoff runs of at least 48 min each, and another held 13 items.
     - low
     - Fixed in the plan. The work is cut into thirteen steps (the architecture, Order of work), with
       ``signoff run --only`` or ``signoff sim --corner`` inside an issue.
     - This change is the first of the thirteen steps.
   * - R12
     - Octagon grid and negative figures
     - Snapping octagon vertices one at a time breaks the 45 degree rule. The phase-noise figure meets its limit only
       by being negative, which signoff fails.
     - medium
     - Vertices are chosen so that every diagonal is exactly 45 degrees on the 5 nm grid. The pnoise bench lists its
       figure in as_printed.
     - Octagon done. ``tests/test_octagon.py`` checks every vertex and diagonal of eight octagons, and signoff drc
       passes spiral_oct_min, spiral_oct_typ and spiral_oct_max (W1 to W3 below). The pnoise bench is
       ``unbuilt:pnoise_bench``.

Second review, S1 to S5
-----------------------

A second pass over the plan and the specification found five more cases. They were found by reading, and nothing was
simulated. The rules for S1, S2, S4 and S5 are written in ``doc/vco_core.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - OUTP and OUTN are bare tank nodes with no buffer and no stated load, so every bench runs unloaded. A following
       buffer of 100 fF per side lowers the frequency by about 3.5% (sqrt(1.5/1.4)), more than the spare that
       band_high_spare guarantees. A 50 ohm counter across a side of about 460 ohm cuts the swing to about a tenth.
     - high
     - Planned. The core gets a stated greatest R and C load per side, or an output buffer. The load is connected in
       every bench and printed in the datasheet.
     - Not built. ``unbuilt:output_load``.
   * - S2
     - The mutual inductance of the two spirals and the inductance of the tank leads are not simulated. A k of 0.02 to
       0.04 between two 3 nH spirals moves the frequency by 1 to 2%, with a sign set by the winding sense. A 100 um
       lead adds about 0.07 nH (1%). The spare is one coarse step, about 1.5%.
     - high
     - Planned. The signed mutual inductance of both drawn spirals and the lead inductance, both from the Greenhouse
       code, go into the extracted netlist. This is tested for both winding senses.
     - Not built. ``unbuilt:spiral_coupling``. The Greenhouse code is built (``src/dubtank/inductor/greenhouse.py``,
       with parallel and inclined filaments against numerical integrals and both senses in
       ``tests/test_greenhouse.py``).
   * - S3
     - The re-measure check reads the TopMetal2 turns and does not see a spiral that is open, shorted or
       misconnected elsewhere, such as a cut underpass or a stray TopMetal1 wire touching it.
     - high
     - Fixed in this change. The connectivity check traces LA to LB through TopVia2 in the full GDS. It checks that
       the two ports are joined only through the inner via array and touch no other labelled net, and it reports stray
       metal inside IND. The re-measure check also fails when the TopVia2 array is missing.
     - ``src/dubtank/layout/connect.py`` with ``tests/test_connect.py``, added in this change, which plants a
       missing via, a cut underpass, shorts and stray metal. The gallery's faults inner_via_missing and
       underpass_via_at_crossings plant a missing inner via and vias at every crossing in the generator. DRC passes
       with either, and ``make remeasure`` fails in every signoff run. The missing via is also a case of
       ``tests/test_measure.py``. The same check for a spiral inside the core comes with the core's layout
       (``vco_core:lvs``).
   * - S4
     - An off trim switch (a 1.2 V sg13_lv_nmos) can see about 1.66 V from drain to gate at the fast corner. Only the
       VCE of the HBTs is checked.
     - high
     - Planned. The tune bench records the peak VGS, VGD and VDS of every MOS over all codes and corners against the
       kit's rating, and the off-state bias is chosen to meet it.
     - Not built. ``unbuilt:mos_stress`` and the trim cell (``unbuilt:trim_cell``).
   * - S5
     - The plan takes the maximum of the minima and the minimum of the maxima for a datasheet figure over all corners.
       That is right only for the frequency range common to all corners. For swing or tail current it prints the best
       corner as the guarantee, for example a minimum swing of 1.6 V where 0.62 V is true.
     - medium
     - Planned. That rule applies only to the common frequency range. Every other figure prints the least minimum and
       the greatest maximum. This is tested with unequal values in both orders for swing and tail current.
     - Not built. ``unbuilt:datasheet``.

Third and fourth reviews, R13 to R26
------------------------------------

The third review read the requirements and what the plan had changed since the second review, which was coupling the
pair through capacitors, biasing its bases and holding the trim switches off. The fourth read the changes that followed
two probes (the amplitude loop, the two rows per figure of the specification and the budgets). The fourth reviewer
simulated nothing, and its figures are hand calculations on the probes' numbers. R17 and R18 come from the two probes after the third review, and R24
to R26 from a third probe that exercised the loop at every corner and at both ends of the trim range. The figures of
these probes are the architecture's, and the probes are not part of this repository. No requirement or limit of the
specification was eased. R13, R15 and R23 were superseded later by the constant plate bias of R49, and their rows give
the fix that holds now.

.. list-table::
   :header-rows: 1
   :widths: 5 12 28 7 26 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Gate of an off switch above its rating (superseded by R49)
     - The plan pulled the plates of an off bit to VDD, which is 1.26 V at the fast corner. Adding 0.51 V of
       single-ended amplitude gives 1.77 V from gate to plate, more than the 1.65 V that section 2.1 of the process
       specification allows.
     - high
     - The review asked for a mid-level VM of about 0.6 V (between A - 0.2 V and 1.65 V - A). R49 replaced it. Both
       plates of every bit now stay at VM whether the bit is on or off, held through rhigh of about 100 kohm, with
       no pull-down and no pulse. A follower on VDD sets VM near 0.30 V at tt and within 0.25 to 0.34 V at the other
       corners. No plate may fall below -0.2 V (R57), and our own row compares the largest VGS, VGD and VDS of each
       MOS with the rating.
     - Not built yet. Held open by ``unbuilt:plate_bias``, ``unbuilt:trim_cell``, ``unbuilt:coarse_bank``,
       ``unbuilt:fine_bank`` and ``unbuilt:mos_stress``.
   * - R14
     - Fixed VB leaves the tail no headroom when cold
     - VBE reaches 0.88 V at -40 C. Fed from a branch on VDD at 1.14 V, VB can be no higher than 0.99 V, and with VB
       near 1.1 V the tail keeps just 0.11 to 0.2 V at fs_capwcs, too little to hold the mirror in saturation. A
       higher VB lifts the fast corner's VCE by as much.
     - medium
     - A replica npn13G2, stacked on a diode-connected sg13_lv_nmos copy of the tail and supplied from VTANK, sets VB
       one VBE above that copy. The tail then keeps about the copy's drop at every temperature. This branch belongs
       to the bias mirror cell, and the tune bench reports the tail's lowest VDS next to VCE.
     - The mirror cell's bench at every corner: the tail keeps 0.243 to 0.250 V above its knee with an npn13G2
       of Nx = 8 hanging from VB, and its VDS lies within 0.6 mV of the replica's VGS (the row mirror_headroom,
       doc/mirror.md, T1 to T4). The tune bench, which is to print the tail's lowest VDS next to VCE, is not
       built yet and is held open with its rows (``vco_core:spec:vce_peak`` and the others).
   * - R15
     - Slow plates corrupt the code sweep (superseded by R49)
     - The coarse MSB's 0.45 pF behind a 100 kohm hold settles with 45 ns. Stepping K sooner than about five of these
       makes f(64) read above f(63), so monotonic fails falsely and the swapped-bit fault can be masked. Waiting
       200 ns at each of the 128 codes adds 26 us of simulation, far past what the tune run may cost.
     - high
     - The review's fix (a bias device per bit and side, sized for loss and settling, and a wait of five time
       constants) was replaced by R49. With the constant plate bias of R13 the plates keep one DC level in both
       states. The bench's bit drivers switch at a differential zero crossing of the tank (R50). The switch's channel
       charge is either cancelled by half-size dummy switches or waited out after coarse_3 and coarse_2 open (R52).
       In CI, ten codes, those where the latest slow sweep strays furthest, are each settled at tt and compared with
       the stepped reading (R55). Outside CI a slow sweep at tt, slow and fast settles every code, and each of its
       frequencies must match the tune run's within a tenth of the smallest step.
     - Not built yet. Held open by ``unbuilt:plate_bias``, ``unbuilt:coarse_bank``, ``unbuilt:fine_bank``,
       ``vco_core:spec:monotonic`` and ``fault:trim_msb_lsb_swapped``.
   * - R16
     - Emitter fault cannot be built for an odd Nx
     - Halving an Nx of 1 or 3 asks the kit for 0.5 or 1.5, which it refuses. The fault would then fail for a
       reason that has nothing to do with the design.
     - medium
     - The pair is built from repeated npn13G2 instances, an even count on each side, and emitter_halved.patch
       deletes half the instances of each side in both the schematic and the layout.
     - Part done. The HBT pair generator takes an even number of npn13G2 per side from 2 to 8 and refuses an odd one
       (``check_request`` in ``src/dubtank/layout/hbt.py``), with ``tests/test_hbt.py``. signoff drc and lvs pass
       hbt_pair_min, hbt_pair_typ and hbt_pair_max, run on the working tree of this change. The fault is held open
       by ``fault:emitter_halved``.
   * - R17
     - No run at the corners
     - Each binding row carried samples = 30 without corners. In a probe configuration signoff ran such a row as 30
       mismatch samples at tt alone, so the slow, fast, sf and fs corners were never simulated. The same probe
       showed a fault re-running all of its row's runs without stopping early.
     - high
     - Every binding figure has two rows, one at the five corners and one (_mc) with the 30 samples at the typical
       corner. Faults first named corner rows at 5 runs each. Since R51 each fault targets an own row at the single
       corner where it is most visible, so the three faults add 3 runs.
     - Part done. The locked specification, ``signoff/vco_core.limits.toml``, holds a corner row and an _mc row for
       each of the nine binding figures. The runs come with the tune bench and are held open by the
       ``vco_core:spec:*`` rows. The fault rows are held open by ``fault:trim_msb_lsb_swapped``,
       ``fault:emitter_halved`` and ``fault:spiral_turns_rounded_down``.
   * - R18
     - No fixed tail current fits both ends
     - With the replica bias, the tank's parallel resistance per side ranges from 212 ohm to 839 ohm over the five
       corners. The probe's swing was 0.659 Vpp at slow and 2.86 Vpp at fast, where VCE reached 1.470 V, and a 1:16
       mirror raised that VCE to 1.553 V. Whatever fixed tail is chosen, swing or VCE loses its 20% margin.
     - medium
     - An amplitude loop sets the tail current. Peak detectors on the base nodes are measured against a replica
       detector biased at the averaged DC of the bases (R21, R24), and an integrator steers the tail through the
       bias mirror. The review's 1 Vpp target became about 0.85 Vpp, sized from the worst code and corner (R23).
     - Not built yet. Held open by ``unbuilt:amplitude_loop``, ``vco_core:spec:swing`` and
       ``vco_core:spec:vce_peak``.
   * - R19
     - The loop is too slow to settle at each code
     - A loop with 60 degrees of phase margin at the fast corner, where the envelope pole is near 3 ns, settles in
       about 90 ns at the slow corner. The tune run can spend only 2 to 3 ns waiting at each code, and a full wait at
       every code would cost 570 to 760 CPU-s a run.
     - high
     - The tune run waits for the loop once after its first start-up and then steps the codes while the loop tracks.
       Since R27 both start-ups are in the tune run, and the lock's startup rows read tune.t90_ns. Waits for the loop
       end when the deck's envelope and residue checks pass (R53). Outside CI a slow sweep settles every code and
       must match the tune run within a tenth of the smallest step, and CI runs the ten-code check of R55.
     - Not built yet. Held open by ``unbuilt:amplitude_loop``, ``vco_core:spec:startup`` and
       ``vco_core:spec:monotonic``.
   * - R20
     - Start-up at full tail current overstresses the pair
     - The fast corner started at 1.85 to 2.26 mA, while 1.76 mA had already given 1.553 V of VCE, so for roughly
       10 ns of each power-up VCE exceeded 1.5 V. No bench looked at stress while the core started.
     - high
     - The start current is held under the level that the fast corner tolerates (about 1.5 mA in the probe), and the
       loop adds current where the tank needs it. The detector has a fast attack and a slow release. Both start-ups
       are in the tune run (R27), which takes its peak VCE, tail current and MOS stress over the whole run, and the
       start is sized for at most 1.25 V of VCE (R29).
     - Not built yet. Held open by ``unbuilt:amplitude_loop``, ``unbuilt:mos_stress``, ``vco_core:spec:vce_peak``
       and ``vco_core:spec:tail_current``.
   * - R21
     - The swing tracks VTANK
     - A detector on the tank nodes, referred to the bias branch, regulates VTANK plus the amplitude. A VTANK of
       1.425 or 1.575 V then moves the swing between 1.3 and 0.7 Vpp.
     - medium
     - The detector is placed on the base nodes and referred to a replica detector. The review biased the replica's
       base at VB, and R24 moved it to an RC average of the two bases. The loop bench runs at both VTANK values.
     - Not built yet. Held open by ``unbuilt:amplitude_loop`` and ``vco_core:spec:swing``.
   * - R22
     - Calibration figures cost a second sweep
     - signoff gives a post script's figures the name of the bench it runs after. Rows reading cal.* figures would
       therefore need a bench named cal that ran the 128-code sweep again, 23 more CPU minutes.
     - medium
     - The locked rows read tune.coarse_lo, tune.coarse_hi and tune.err_max_pct with unchanged limits. The
       calibration runs as a post script of the tune run and prints them from that run's frequencies.
     - Part done. In ``signoff/vco_core.limits.toml`` band_low_spare reads tune.coarse_lo (at most 14),
       band_high_spare tune.coarse_hi (at least 1) and band_error tune.err_max_pct (at most 0.5%), each with its _mc
       row. The post script is held open by ``unbuilt:calibration_routine``, and the rows by
       ``vco_core:spec:band_low_spare``, ``vco_core:spec:band_high_spare`` and ``vco_core:spec:band_error`` with
       their _mc rows.
   * - R23
     - Tail current sized at a single code (superseded by R49)
     - With every bit on at the slow corner, the tank drops to about 165 ohm per side, and 1 Vpp then needs 2.24 to
       2.39 mA. At K = 0 the hold devices of the off bits add a loss of similar size.
     - medium
     - The swing's set point comes from the worst code and corner, about 0.85 Vpp, which holds the slow corner at
       K = 127 to about 2 mA, 20% inside the 3 mA row. The review's short pulse to bring an off bit's plates to VM
       was replaced by R49. With the constant plate bias the 100 kohm holds take about 2.3% of the tank's
       conductance at K = 0 and tt, and none at K = 127.
     - Not built yet. Held open by ``unbuilt:plate_bias``, ``unbuilt:coarse_bank``, ``unbuilt:fine_bank``,
       ``unbuilt:amplitude_loop`` and ``vco_core:spec:tail_current``.
   * - R24
     - A replica at VB reads the amplitude wrong
     - Base current in the 20 kohm feeds shifts the bases' DC by up to 104 mV from VB at the slow corner. A replica
       referred to VB let the swing spread over 0.76 to 1.28 Vpp, and the slow corner took 2.86 mA.
     - medium
     - The base of the replica detector takes an RC average of the two bases. The probe then regulated to 0.815 to
       0.868 Vpp in every case with no more than 1.95 mA.
     - Not built yet. Held open by ``unbuilt:amplitude_loop``, ``vco_core:spec:swing`` and
       ``vco_core:spec:tail_current``.
   * - R25
     - The loop doubles the simulation cost
     - The probe with the loop took 0.10 to 0.15 CPU-s per simulated ns, which puts the tune and startup runs on the
       schematic at about 135 CPU minutes, more than the 100 that CI has on 2 cores.
     - medium
     - The review's remedy (settling within 100 ns, the trapezoidal method at 4 ps and gear at 2 ps as the
       reference) was changed by R27, R28 and R53. Both start-ups are in the tune run, which integrates with trap at
       8 ps and corrects each window's frequency for the steps actually taken. At one settled point the corrected
       frequency must agree within 100 ppm with an extrapolation from runs at 2 and 4 ps. The tune run stays under
       90 CPU-s on the schematic and 110 extracted, ``make check`` under about 100 CPU minutes, and the totals are
       recorded with their runs.
     - Not built yet. doc/ci_time.md records the wall and CPU time of ``make check`` with each run, and no bench of
       the core is in it yet. The tune run's cost is measured with the tune bench, which the ``vco_core:spec:*``
       rows hold open.
   * - R26
     - The tail has no cap
     - The integrator's own clamp was the only limit on the tail, and an earlier sizing reached 4.5 to 7.6 mA with
       the integrator at a rail.
     - medium
     - The tail gets a clamp of its own that keeps it below 2.4 mA whatever the integrator does. A later probe found
       that this held the settled tail, but at the fast start the current over one cycle peaked at 2.85 to 3.14 mA
       (R46). The clamp must therefore act faster than the tail rises, or the tail must not grow with the swing. The
       loop bench shows it at both rails of the integrator and at the fast start.
     - Not built yet. Held open by ``unbuilt:amplitude_loop``, ``vco_core:spec:tail_current`` and
       ``vco_core:spec:vce_peak``.


Findings of the first build
---------------------------

These cases were found while the square spiral was built. The figures of B2 come from a filament Greenhouse sum over
the drawn segments that was run once as a probe and is not part of the project. They change the later parts of the
plan as noted.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The IND area of a spiral carries the GatPoly no-fill layer, whose bounding box GFil.i limits to 400 um. A spiral
       whose turns exceed 380 um fails DRC, although the plan's search allows d_in up to 500 um. Splitting the no-fill
       area does not help, since touching pieces merge before the check.
     - medium
     - The generator refuses an IND area above 400 um, naming GFil.i. The search and the optimiser must take their
       outer limit from the same rule.
     - ``tests/test_spiral.py`` at 400 um and 5 nm past it. On the kit's stack the optimiser takes DMAX from the
       smaller of the outer limit and 380 um (``tests/test_optimize.py``, a sweep at 400 um equals one at 380 um).
   * - B2
     - Jenei's printed length l = (4n + 1) d_in + (4 N_i + 1) N_i (w + s) differs from the drawn length by up to 22%
       (n = 1, w = 10 um, s = 5 um, d_in = 100 um). With its own l, Jenei's Ls missed the Greenhouse sum by more than
       10% in 7 of 12 geometries, and with the drawn l it stayed within 7%.
     - medium
     - Jenei's Ls and the Yue elements take the drawn length of doc/geometry.md. The study of the paper's example
       will note that the paper uses its own l.
     - Fixed for Ls in ``src/dubtank/inductor/jenei.py``, with a hand calculation in ``tests/test_jenei.py``. A scan
       of the generator's range while the model was built found the printed l up to 62% off the drawn one (n = 1.75,
       w = 30 um, s = 5 um, d_in = 5 um), more than the 22% of the probe. doc/jenei_greenhouse.md compares Jenei
       with the drawn l and Greenhouse on twelve geometries of each shape. One square (10.5%) and eleven octagons lie
       outside 10%, each a row of ``signoff/pending`` (G1 below).
   * - B3
     - A binary search from DMIN 0 in steps of DMAX / 2^k returns a d_in off the 5 nm grid or below s, which the
       generator refuses.
     - low
     - The search runs on the formula from DMIN = 0, as the plan asks, and the optimiser rounds its answer up to the
       grid, which keeps L at or above L0, and drops a d_in below s.
     - ``tests/test_optimize.py`` (every solved point at or above L0, a d_in below s dropped).
   * - B4
     - Two spirals side by side in the core whose no-fill areas touch merge into one shape above 400 um and fail
       GFil.i, although each passes alone.
     - low
     - The core's layout keeps a gap between the two IND areas.
     - Held open by ``unbuilt:core_gds`` and ``vco_core:drc``.


Findings of the spiral model
----------------------------

These cases were found while the spiral model and the spiral's own extraction were built.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The binary-search paper, Section 2, prints Rs = rho / (w t_eff), which has the unit of ohm per metre. Taken
       as printed, Rs would be wrong by the length of the coil.
     - high
     - Rs = rho l / (w t_eff), as in Yue's model. A comment in ``yue.py`` says so.
     - ``tests/test_yue.py``, Rs of spiral_sq_typ against a hand calculation.
   * - M2
     - The area-only shunt branches of spiral_sq_min (2 um lines) held 0.20 fF against the 0.84 fF that Magic finds
       for the cell, under the half that signoff pex requires. The leads were missing, and the fringe of narrow
       lines is left out.
     - low
     - The extracted netlist adds the area capacitance of the outer lead and the underpass. It then holds 0.47 fF,
       56% of Magic's. Fringe stays out of the model, and doc/spiral_model.md says so.
     - signoff pex on the gallery, ``tests/test_yue.py`` (lead capacitances).
   * - M3
     - The paper counts N_i overlaps for Cs, but our underpass crosses n - 1 turns for whole n, so Cs would be one
       overlap too large at every whole turn count.
     - low
     - Cs counts the crossings of the drawn boxes.
     - ``tests/test_yue.py`` (Cs at 3.25 turns, none at one turn).
   * - M4
     - The model holds Rs at one frequency, so an operating point sees about twice the DC resistance. For
       spiral_sq_typ that is 2.3 ohm more, under 10 mV at the tank's current.
     - low
     - None; the error is far below the supply tolerance. doc/spiral_model.md states it.
     - doc/spiral_model.md.
   * - M5
     - The substrate resistivity spreads from 37.5 to 62.5 ohm cm (RSBLK), but the specification's corners carry no
       substrate parameter, so C_sub and G_sub stay at their typical values at every corner. The kit gives no
       temperature coefficient for RSBLK, so they also keep their 27 C values at -40 and 85 C.
     - low
     - None within this change, because the corners are locked. At the ends of RSBLK the closed-form model moves
       Q at 2.45 GHz by -0.8% and +0.6% for spiral_sq_typ and by -9.6% and +7.7% for spiral_sq_max. The core's
       spirals must be checked at both ends, and against a substrate that follows temperature, once they are
       chosen.
     - Held open by ``study:substrate_spread``.
   * - M6
     - The outer lead's length was taken as the larger side of its box, which is its width for w above 24 um. For
       spiral_sq_max (w = 30 um) that gave 30 um for a 27 um lead, 0.08% on Rs and 11% on the lead's capacitance.
     - low
     - The length is taken along the lead's direction.
     - ``tests/test_spiral.py`` at w = 10 and 30 um in all four directions.
   * - M7
     - The leads add resistance and capacitance but no inductance. For spiral_sq_min the leads are longer than the
       turns.
     - low
     - None in the spiral's cell. doc/spiral_model.md states it. The core's extraction adds the leads from the
       Greenhouse sum.
     - Held open by ``unbuilt:spiral_coupling``.

Findings of the octagon and the wide-line check
-----------------------------------------------

These cases were found while the octagonal spiral, its Q invariant and our wide-line check were built. The probe of W2
drew 126 octagons outside CI (n from 1 to 3 in quarter turns, w from 2 to 30 um, each at its smallest d_in and at
77.775 um) and ran them through ``signoff run --only drc`` on a configuration under build/, which is not committed.
Every cell passed DRC and our wide-line check.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A 30 um octagon with its diagonals 42.425 um wide along an axis (29.9995 um) failed the kit's Slt.c at 12 bends
       of spiral_oct_max. The kit's check erodes and regrows the metal, and a 135 degree bend between a 30 um side and
       a diagonal less than a grid step narrower leaves slivers that it reports.
     - medium
     - Diagonals are rounded to the nearest grid step and kept one step below the widest diagonal that Slt.c allows
       (42.42 um along an axis at w = 30 um). The generator refuses a diagonal outside TM2.a or Slt.c.
     - signoff drc of spiral_oct_max, ``tests/test_octagon.py`` (diagonal widths against values written out in the
       test, widths of eight octagons).
   * - W2
     - The cuts narrow the hole at its corners. spiral_oct_min drawn with d_in = 2 um, as the square's smallest, had
       two spaces of 1.83 um inside the hole and failed TM2.b.
     - medium
     - The generator measures the drawn trace's own spaces and refuses any below s, so the smallest octagon is
       drawn with d_in = 3.305 um. It also refuses a hole where the via pad reaches the first cut. Because the
       cuts are snapped, that limit steps back and forth at its edge for many w (30.045 um is drawn, 30.05 um
       refused and 30.055 um drawn at w = 30 um), which the search over d_in must step past.
     - ``tests/test_octagon.py`` (limits at one grid step), signoff drc of the gallery, the 126-cell probe.
   * - W3
     - spiral_oct_min's IND area is an odd number of grid steps high, and the VSS pin at the tie's middle fell half a
       step off the grid (metal1_pin_Offgrid).
     - low
     - The tie's middle is snapped to the grid.
     - ``tests/test_gallery.py`` (every shape and label of every gallery cell on the grid).
   * - W4
     - The kit's deck checks M1.e, M1.f, Mn.e, Mn.f and TM2.bR as the separation of the metal from its own wide
       part, with KLayout's shielding on. The wide part's edges lie on the metal's own edges, so a gap between two
       wide lines is never reported, only a wide line beside a narrow one.
     - medium
     - Our wide-line check turns shielding off and reports each gap once. It runs in ``make check`` on every gallery
       cell.
     - ``tests/test_wide_line.py`` (two wide lines, and a wide beside a narrow line in both orders).
   * - W5
     - The kit's LVS deck reads an octagon's w or s 1 to 5 nm off where it measures a diagonal, besides d = 0 and
       nr_r = 1 as for the square.
     - low
     - None, as R1. The re-measure check compares diagonals with their drawn width and space.
     - Held open by ``gallery:lvs:spiral_oct_*``. ``tests/test_octagon.py`` (re-measure).
   * - W6
     - The circular-inductor paper's self-resonance condition (Section 4, eq. 19) takes Ctot as a constant. Built
       from Cox, Cs and the lead, it puts the self-resonance of a square at 14.5 GHz against 25.2 GHz (n = 4,
       w = 10 um, s = 5 um, d_in = 80 um), because near resonance each shunt branch acts as Cox in series with CSi.
     - medium
     - The self-resonance is found where the full closed-form Q, with Cp and Rs taken at each frequency, crosses zero.
       The optimiser's self-resonance bound must use the same function.
     - ``tests/test_resonance.py`` (the lossless estimate written out in the test), ``tests/test_q_invariant.py``.
       The optimiser keeps a design only where the closed-form Q at the ratio times f is positive, with Rs and Cp
       taken there. ``tests/test_optimize.py`` compares that with the self-resonance of every design of a grid whose
       self-resonances lie on both sides of the bound.

An independent review of the octagon, the Q invariant and the wide-line check, run apart from their writing,
ran its cases in a copy of commit 634c9fd. It found W7 to W10. Its probes drew 1494 random allowed octagons through
the kit's DRC (all passed) and 3000 shapes merged onto each kind of spiral (none accepted by the re-measure check).

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W7
     - A spiral reflected in x passed the re-measure and connectivity checks for both shapes. The winding sets the
       sign of the tank spirals' mutual inductance.
     - medium
     - The comparison fails a spiral that winds to the right, because the generator winds every spiral to the left.
     - ``tests/test_octagon.py`` (a reflected square and octagon).
   * - W8
     - Every cut of spiral_oct_typ moved by 5 or 10 um kept w, s, d_in and n, so the re-measure check passed and the
       extracted model kept the request's values, although Ls was 7.5% low at -10 um. No size fixes where the cuts
       and the inner end lie.
     - medium
     - The comparison also holds the length of every centreline segment of an octagon to the request's within half
       a grid step.
     - ``tests/test_octagon.py`` (every cut one grid step in or out).
   * - W9
     - A 5 nm jog halfway along either facing edge split the run into two edges of 50 um, and our wide-line check
       passed a 4 um gap over 100 um beside a 10 um TopMetal2 line, inside IND too. The kit's deck missed it as well.
     - medium
     - The check takes the facing parts of edges by projection, merges them into gap areas per direction and
       measures the run over a whole area.
     - ``tests/test_wide_line.py`` (jogs on the wide and on the narrow line, inside IND, on Metal1, and a jogged run
       of exactly 50 um that passes).
   * - W10
     - The Q invariant takes Ls, Rs and the shunt values from the same model on both sides, so doubling Cox and
       halving Ls inside the model passes it. It does catch errors in the Q formula, the netlist writer and the
       model library (a dropped lead capacitance moved Q by 33%).
     - low
     - doc/q_invariant.md says what it covers. Ls is compared with Greenhouse in doc/jenei_greenhouse.md.
     - ``tests/test_jenei_greenhouse.py`` with its misses in ``signoff/pending``, ``tests/test_yue.py`` (element
       values against values written out in the test).


Findings of the optimiser's build
---------------------------------

These cases were found while Greenhouse, the searches and the optimiser were built. G3 and G4 came from the probes
that were run with the Greenhouse code.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Jenei's Ls with the drawn length reads below Greenhouse for every geometry of the grid, by 0.85 to 10.5% for
       squares and 6.7 to 23.8% for octagons. The optimiser sizes an octagon by Jenei, so the first tank's octagon is
       drawn with 20.9% more inductance than L0 by Greenhouse. A probe found Greenhouse within 0.2 to 5.5% of
       Mohan's modified Wheeler expression for both shapes at n = 2 and 6.
     - medium
     - None in this change. Each point outside 10% is a row of ``signoff/pending``, and
       ``unbuilt:octagon_inductance`` holds the octagon's expression open. The VCO's tank is a square, which Jenei
       sizes 6.2% below Greenhouse.
     - ``tests/test_jenei_greenhouse.py``, doc/jenei_greenhouse.md, doc/optimiser_study.md.
   * - G2
     - The paper's example (8 nH at 1.6 GHz in 400 um) with w = 15 um and s = 5 um gives d_out 389.2 um and Q 4.95
       in our drawing, against the paper's 301 um and 5.21. No n holds 8 nH in 301 um with these w and s by Jenei
       with our length.
     - low
     - None. The study states our length and the assumed substrate and metal, and puts the paper's numbers beside
       ours.
     - doc/optimiser_study.md (not gated).
   * - G3
     - The collinear limit of the parallel-filament primitive, as first specified, was ``x ln(2|x|) - |x|``.
       H is even in x, so two collinear filaments with the first before the second got the wrong sign.
     - medium
     - The code takes ``|x| ln(2|x|) - |x|``.
     - ``tests/test_greenhouse.py`` (collinear filaments in both orders).
   * - G4
     - ``pytest.approx(..., rel=1e-4)`` keeps its default absolute tolerance of 1e-12, which for Ls near 1e-10 H
       loosens the hand calculation of ``tests/test_jenei.py`` to about 1%.
     - low
     - The check takes ``abs=0``.
     - ``tests/test_jenei.py``.
   * - G5
     - The scalar sweep's wide-line test took ``~`` of a Python bool, which is -2 and so true, and searched points
       that the rule removes.
     - medium
     - The rule uses ``np.logical_not``.
     - ``tests/test_optimize.py`` (the vectorised and scalar sweeps agree at every point of the kit's grid).

An independent review of the searches and the optimiser, run apart from their writing, read the code and ran
probes and 20 planted bugs in a copy. It compared the two sweeps at 54 cases, ran 20,000 random searches (each 2 or
11 evaluations) and 7,030 self-resonance bounds against the self-resonance, and found no wrong best design. It found
O1 to O9.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - A 5 nm step in w and s over n from 1 to 20 made 690 million points and a memory error, and a step of 1e-12
       built its list for 19 s before the grid check.
     - medium
     - A range's start and step must lie on 0.25 (n) or the 5 nm grid before the list is built, and a range or grid
       above 1,000,000 points is refused.
     - ``tests/test_optimize.py``, ``tests/test_cli.py`` (bad sweeps).
   * - O2
     - f of 1e160 Hz or a self-resonance ratio of 1e300 crashed with a traceback, and f of 1e-300 Hz made Q NaN and
       ended in "no design".
     - low
     - f must lie from 100 MHz to 200 GHz divided by the ratio, and a non-finite Rs or Q is an error.
     - ``tests/test_optimize.py``, ``tests/test_cli.py``.
   * - O3
     - rs_max 0 or -1 and cs_max -1e-15 were accepted, and a grid emptied by the wide-line rule ended in a message
       that did not name the rule.
     - low
     - Both limits must be positive, and the message counts the points removed at each stage.
     - ``tests/test_cli.py``.
   * - O4
     - The GFil.i drop looked at the search's answer, up to 1 um above the root, so at an outer limit of 400 um a
       design whose root lay at d_out 379.725 um was dropped (5 points of an 8 nH grid).
     - low
     - On the kit's stack DMAX follows the smaller of the outer limit and 380 um.
     - ``tests/test_optimize.py`` (the sweeps at 400 and 380 um agree).
   * - O5
     - An outer limit of 1e307 um made the scalar loop overflow where the numpy sweep did not.
     - low
     - Both sweeps take DMAX from one function, which caps it at 500 um before flooring to the grid.
     - ``tests/test_optimize.py`` (DMAX at 500 um with an outer limit of 1000 um).
   * - O6
     - The searches accepted ACCUR of NaN (an answer after 2 evaluations) and of 0 (an endless loop).
     - low
     - ACCUR must be positive and finite, DMIN finite and DMAX a number.
     - ``tests/test_search.py``.
   * - O7
     - A stack file of data/stacks/ with a substrate resistivity in words, a negative depth or a C_sub 1000 times
       its own derivation was accepted.
     - low
     - The stack's substrate is read by the same function as data/substrate.toml.
     - ``tests/test_optimize.py`` with three files of tests/cases/.
   * - O8
     - The octagon's formula length reached 2.3e-4 of the drawn length (n = 6, w = 2 um, s = 5 um, d_in = 8.335 um),
       above the test's 2e-4, and one kept octagon drew 8e-6 below L0.
     - low
     - The test holds 3e-4 and names that case. An octagon whose drawn Ls falls below L0 is refused.
     - ``tests/test_optimize.py``.
   * - O9
     - Planted bugs that no test caught: d_in rounded down, DMAX rounded instead of floored, the 500 um cap removed,
       the wide-line edge moved to 5.5 um, the scalar loop's GFil.i and Rs branches removed, and the command's
       --rs-max, --cs-max and --srf-ratio dropped.
     - medium
     - Tests added for each. The GFil.i branches were later removed from both sweeps, since DMAX already holds
       d_out within 380 um.
     - ``tests/test_optimize.py`` (every solved point at or above L0, an outer limit off the grid, a limit of
       1000 um, the rule's edge, both sweeps with every condition set) and ``tests/test_cli.py`` (the conditions
       reach the optimiser).

Findings of the set-up and the gallery's structure
--------------------------------------------------

These cases were found while the project's Python environment, the shared drawing helpers and the gallery of
generators were built. The XOR in U6 compared the six gallery spirals built at commit 5614562 with those built after
the change, by ``python3 -m dubtank.layout.xor`` on each pair. The rows were first numbered S1 to S6, which clashed
with the second review's S1 to S5, and were renamed U1 to U6.

.. list-table::
   :header-rows: 1
   :widths: 5 12 28 7 26 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Set-up stopped on a fresh machine
     - Tried as a new user would, a system python3 that refuses pip installs (PEP 668, Debian's Python 3.13 here)
       stopped ``.ci/run`` at its first pip command.
     - high
     - ``make`` and ``make check`` create build/venv from the first ``python3.11`` with venv, install the project
       from pyproject.toml into it and run every target there. ``.ci/run`` keeps only apt installs (poppler-utils,
       and Python 3.11 when missing; see V2).
     - A clean clone's ``.ci/run`` with an empty HOME and a PATH whose python3 refuses pip (doc/ci_time.md).
   * - U2
     - A planted fault could miss its copy of the code
     - signoff plants a fault in a copy of the tree. An editable install points at this tree's src by an absolute
       path, so without a PYTHONPATH of its own the copy's build would import the unpatched code. Found by reasoning.
     - high
     - The Makefile keeps ``PYTHONPATH=src`` relative, ahead of the install, and puts the copy's own build/venv/bin
       first on the PATH.
     - signoff's faults check of signoff/gallery.toml, 4 of 4 caught in the same run.
   * - U3
     - Hard-coded cut sizes
     - The TopVia2 array and the tie's contacts used sizes typed into spiral.py (160 nm contacts at a 340 nm
       pitch), so a second generator would copy them.
     - medium
     - src/dubtank/layout/draw.py draws via arrays, contact columns and substrate ties from a cut rule read by
       name from the kit's rule table (TV2.a, TV2.b, TV2.c, TV2.d; Cnt.a, Cnt.b, Cnt.c; pSD.c1 for the tie's
       implant). The tie's width and implant margin stay arguments of the design. A pad or strip too small for
       its enclosure is refused with the rules' names.
     - ``tests/test_draw.py`` (hand counts, a case just past each enclosure, an unknown rule name).
   * - U4
     - A gallery of spirals only
     - The gallery held a dict of spirals, and the schematic's pins were typed apart from the layout's labels.
     - medium
     - The gallery builds any generator by name from its parameters (``python3 -m dubtank.gallery draw``). Each
       generator returns its cell with its ports (name, layer, centre and width in um, direction), and the design
       object writes the schematic's pins from those ports.
     - ``tests/test_gallery.py``: over every gallery cell, each port's pin lies on its metal with its label and
       width, no other label is a pin, and the schematic's pins equal the ports in order; a moved port, a port on
       the wrong layer, a wrong width, a missing and an extra port each fail.
   * - U5
     - A size given as text reached the drawing
     - ``draw spiral ... n=two`` ended in a TypeError from deep inside the generator. Found while writing the test
       of the draw command.
     - low
     - A spiral refuses an n, w, s or d_in that is not a number, with its name.
     - ``tests/test_spiral.py`` and ``tests/test_gallery.py``.
   * - U6
     - The spirals had to stay as drawn
     - A change of the helpers' arithmetic or of the shapes' order could move a spiral.
     - medium
     - The XOR of each of the six gallery spirals before and after the change is empty on every layer, labels
       included, and the files are equal byte for byte but for the time stamps of the library and the cell. The
       four planted faults were re-based to the new code.
     - The XOR run above; ``tests/test_xor.py`` for the XOR command; signoff's faults check (4 of 4 caught).

An independent review of the set-up and the structure, run apart from their writing, read the diff, the new modules,
the Makefile, ``.ci/run`` and the new tests, built the gallery at both commits, planted changes in copies, ran the
kit's DRC deck on small layouts drawn with the helpers and simulated apt installs. It did not run ``make check`` or
signoff. Its findings are V1 to V11.

.. list-table::
   :header-rows: 1
   :widths: 5 12 28 7 26 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The environment removed its own base
     - build/venv/bin comes first on the PATH, so the first rebuild after a change of pyproject.toml took
       build/venv/bin/python3.11 as its base, removed it and stopped with Error 127.
     - medium
     - The rule skips candidates inside build/venv.
     - Run: a stale copy of pyproject.toml in build/venv, then ``make venv``, rebuilt from the system's Python.
   * - V2
     - No Python 3.11 by apt on Debian 13
     - Debian 13 offers Python 3.13 only, so the fallback ``apt-get install python3.11 python3.11-venv`` could not
       work. Debian 12's python3.11-venv needs python3-distutils, which needs a python3 below 3.12.
     - medium
     - Where apt has no python3.11-venv, ``.ci/run`` adds Debian 12 at pin priority 100 and installs python3.11
       and python3-pip-whl, and the Makefile makes a base without ensurepip with ``--without-pip`` and installs pip
       from Debian's pip wheel.
     - Runs: ``apt-get -s install python3.11 python3-pip-whl`` on a copy of the package status without Python 3.11
       resolves (python3.11-venv does not), and ``make venv`` with a python3.11 whose ensurepip is hidden builds a
       working environment. A real install on a fresh Debian 13 machine was not run.
   * - V3
     - A lost base Python was not noticed
     - With the base Python gone, ``make test`` failed with Error 127 rather than making the environment again.
     - low
     - The rule also rebuilds when the environment's Python cannot import gdstk and klayout.
     - Run: the environment's python3.11 link removed, then ``make venv``.
   * - V4
     - Cnt.b1 missing from contact arrays
     - A 2 um pad gave a 6 by 6 contact array at 0.18 um, which the kit's deck flags under Cnt.b1 (0.20 um in an
       array of more than 4 rows and 4 columns, in one direction).
     - medium
     - A cut rule carries its array space and count from the kit's table (Cnt.b1, Cnt.b1_nr), and an array past
       the count spreads its columns.
     - ``tests/test_draw.py`` (4 by 4, 5 by 4 and 4 by 5 keep 0.18 um; 5 by 5 and 6 by 6 spread the columns).
   * - V5
     - A tie shorter than its pin
     - A 300 nm tie drew its 1 um pin beyond the Metal1 and too little Activ and pSD for Act.d and pSD.k.
     - low
     - A tie shorter than its pin is refused.
     - ``tests/test_draw.py`` (1000 nm drawn, 995 nm refused).
   * - V6
     - Contacts off the grid
     - A 365 nm strip put its contacts at x = 102 nm.
     - low
     - The inset is snapped down to the grid before the enclosure check.
     - ``tests/test_draw.py``.
   * - V7
     - A port's width was not checked across its metal
     - The every-cell test took either side of the pin, so LB with the stub's length (2 um) as its width passed.
     - low
     - The width must equal the pin's size along an axis where the metal ends at both of the pin's edges.
     - ``tests/test_gallery.py`` (LB at 2 um, VSS at 1 um and LB 5 nm too wide each fail).
   * - V8
     - A new cell could miss signoff
     - Nothing tied the gallery's cells to signoff/gallery.toml, and ``make views`` copied ``spiral_*`` only.
       Found by reasoning.
     - medium
     - A test holds the two lists equal and each cell under a ``[[rebuilt]]`` pattern with a committed schematic;
       ``make views`` copies every built schematic.
     - ``tests/test_gallery.py``.
   * - V9
     - The extracted netlist typed its own pins
     - ``extracted()`` wrote LA, LB and VSS apart from the ports. Found by reasoning.
     - low
     - The extracted netlist takes its pins from the design's ports, in the schematic's order.
     - ``tests/test_gallery.py`` and signoff's pex and spec checks of the gallery.
   * - V10
     - Loose parameters on the draw command
     - ``w=inf`` ended in a traceback and ``s=nan`` passed the number check; integers arrived as floats; the cell
       name was used unchecked as a file and subcircuit name (``../x``).
     - low
     - Values read as integers, then numbers, then text. A spiral refuses a size that is not finite, and a cell name
       must be a letter or underscore followed by letters, digits or underscores.
     - ``tests/test_gallery.py`` and ``tests/test_spiral.py``.
   * - V11
     - No lasting guard that the spirals stay as drawn
     - With the tie moved 28 um away the whole suite still passed.
     - low
     - tests/cases/gallery_digest.txt, generated by tests/cases/gallery_digest.py, holds each gallery cell's merged
       shapes per layer (count, area, extent and a hash) and its labels. Built from the GDS of commit 5614562 it
       equals the committed file.
     - ``tests/test_gallery.py`` (the digest, and an Activ moved by 5 nm that changes exactly its line).

Findings of the HBT pair and the guard ring
-------------------------------------------

These cases were found while the cross-coupled npn13G2 pair, its guard ring, the guard-ring check and the pair's
bench were built. The DRC and LVS results are signoff's runs of signoff/gallery.toml on the working tree of this
change.

.. list-table::
   :header-rows: 1
   :widths: 5 12 28 7 26 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Via rows across the whole pair
     - The first draw subtracted an enclosure in nm from an endcap in um, so each collector and base pad took a row
       of 51 Via1 across the cell. The kit's DRC deck found 1,600 M2.c1 and 192 V1.c1 errors in hbt_pair_max, and
       V1.a, V1.b and V1.c errors in the others.
     - medium
     - The endcap is read in nm like the enclosure. Two Via1 sit under each 1 um Metal2 stub.
     - signoff's drc of hbt_pair_min, hbt_pair_typ and hbt_pair_max (no violation), and the drawing's digest in
       ``tests/cases/gallery_digest.txt``.
   * - H2
     - The device's own substrate ring looks like a guard ring
     - The npn13G2 PCell draws a closed Activ and pSD ring around each device, with no Cont and no Metal1. A check
       that took Activ and pSD alone as a tie would pass the pair with its guard ring deleted.
     - high
     - The check's candidate rings are Activ under Metal1 outside NWell, and a ring counts only when it lies wholly
       in pSD and carries Cont.
     - ``tests/test_guard_ring.py`` (a made-up device with such a ring, and hbt_pair_min with its guard ring
       removed); the fault ``guard_ring_deleted`` in signoff's faults check.
   * - H3
     - Two loose rings passed the first check
     - A probe of the first version found that a ring with Cont on one side only passed, and so did a ring whose pSD
       covered only a 200 nm band of its 600 nm Activ.
     - medium
     - A ring must lie wholly in pSD, and no part of it may lie more than 2 um from a Cont.
     - ``tests/test_guard_ring.py`` (both rings, and a strip 2,160 nm long that passes beside one 2,165 nm long that
       fails).
   * - H4
     - The kit's PCell takes an Nx outside its range
     - Asked for Nx = 11, the npn13G2 PCell drew eleven emitters without a word, although its parameter range is 1
       to 10.
     - medium
     - The pair refuses an Nx outside 1 to 10, and an odd, zero or larger than 8 count of devices per side, before
       the PCell is called.
     - ``tests/test_hbt.py``.
   * - H5
     - Wide-line space beside the emitter strap
     - The base stubs (1 um of Metal2) would have faced the emitter strap at 235 nm, below the 240 nm of Mn.e for a
       line wider than 0.39 um. Found by reasoning before the first DRC run.
     - medium
     - Each stub ends at its Via1 with the Mn.c enclosure, 255 nm from the strap.
     - ``make wideline`` on the three pair cells, and signoff's drc.
   * - H6
     - The E label half a grid step off
     - The emitter metal is 1,555 nm high, so a pin across it put the label at y = -7.5 nm.
     - low
     - The strap is drawn one grid step taller than the device's emitter metal.
     - ``tests/test_gallery.py`` (every label on the grid, and every port's pin across its metal).
   * - H7
     - -gm/2 is no close hand value for the smaller pairs
     - At 0.6 mA per side g_diff reads -7.84, -9.23 and -11.10 mS for hbt_pair_min, hbt_pair_typ and hbt_pair_max
       against -11.58 mS. Emitter resistance (gm re of 0.15 at Nx = 2) and a model gm 8% below Ic/VT cause most of
       it (doc/hbt_pair.md).
     - low
     - The bench prints both hand values. The test holds all three pairs within 15% of -gm/(2 (1 + gm re)) and
       hbt_pair_max within 15% of -gm/2, and the two misses of -gm/2 are listed.
     - ``tests/test_pair_gm.py``; held open by ``invariant:pair_gm_within_15pct_of_gm_over_2:hbt_pair_min`` and
       ``:hbt_pair_typ``.
   * - H8
     - No wire resistance at the pair
     - signoff notes that Magic extracts no resistance in the wires to an npn13G2, so pex of the pair cells holds
       only their wiring capacitance (20.5, 25.3 and 248 fF).
     - low
     - None yet. The buses' resistance enters with our own extraction of the core.
     - Held open by ``unbuilt:extraction_resimulation``.
   * - H9
     - Builds at once raced in the kit's PCell loader
     - The kit's PCell library writes and deletes fixed file names such as SVaricap_code_pre.py in the temporary
       folder while it loads.
       In the clean-clone CI run of commit 3178ed8 signoff built its fault copies at once, and the build of
       ``underpass_via_at_crossings`` stopped with FileNotFoundError on that file, which signoff counts as no catch.
     - high
     - The library is loaded with a temporary folder of its own for each process.
     - ``tests/test_kitcells.py`` (a folder of that name in TMPDIR, which stops the unmended loader); signoff's faults
       check of the clean clone, 5 of 5.

An independent review of the pair, the ring, the guard-ring check and the bench, run apart from their writing, read
commit 3178ed8, drew 40 more pairs (2 to 8 per side, Nx 1 to 10), all clean in the kit's DRC and LVS through signoff
in a copy, probed the check with changed rings and the code with planted mutations, and checked c_node by driving both
nodes from antiphase sources (within 0.5% of the bench). It did not run ``make check``. Its findings are K1 to K10.

.. list-table::
   :header-rows: 1
   :widths: 5 12 28 7 26 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Another group's ring passed for a group's own
     - A group passed inside any sound ring, so two groups in one ring both passed, and with the inner ring of one
       group deleted an outer ring around both still passed it.
     - medium
     - A group's own ring is the innermost sound ring around all of it, and it must hold no device of another named
       group.
     - ``tests/test_guard_ring.py`` (two groups in one ring and an outer ring only, each in both orders).
   * - K2
     - Two pairs of one Nx could not share a library
     - Each pair made a new device cell named npn13G2_nx2, so a GDS with two such pairs held two cells of one name,
       which KLayout refused to read.
     - medium
     - A pair reuses a device cell of that name that the library already holds.
     - ``tests/test_hbt.py`` (two pairs in one GDS, read back by KLayout).
   * - K3
     - The emitter strap was tapped at one end
     - With the strap's and buses' resistance from the sheet resistance added to the netlist, the far devices of
       hbt_pair_max carried 64.8 against 96.2 uA, and g_diff and c_node moved by 6% and 24%. hbt_pair_typ moved by
       0.2% and 2%. No extraction sees it, because Magic gives no wire resistance at an npn13G2.
     - medium
     - The strap is doubled on Metal3 and left by a lead at the row's middle, which puts about 5 ohm between the lead
       and either end of hbt_pair_max (a hand estimate, not simulated again).
     - ``tests/test_hbt.py`` (the lead at the row's middle); signoff's drc and lvs of the three pairs. The wiring's
       resistance stays open in ``unbuilt:extraction_resimulation`` (H8).
   * - K4
     - The bench's figures held only for direct coupling
     - The deck coupled through 1 uF. With the core's first cut (0.18 pF and 20 kohm feeds) hbt_pair_typ gives
       -7.85 mS and 28.7 fF against -9.23 mS and 59.6 fF, yet the note offered the table for sizing without saying so.
     - medium
     - The deck also prints g_core and c_node_core with the core's coupling, and the note names both cases.
     - ``tests/test_pair_gm.py`` (the core's coupling lowers both figures for every pair); doc/hbt_pair.md.
   * - K5
     - hbt_pair_min's node capacitance was left unexplained
     - 36.6 fF simulated against 22.7 fF summed from zero-bias junctions.
     - low
     - The review traced about 8 fF to rb with Cbe and the rest to forward-biased Cbe with gm tf, and the note says so.
     - doc/hbt_pair.md.
   * - K6
     - n layers over a ring were not seen
     - A ring under nSD or over nBuLay passed our check, and the kit's DRC too.
     - low
     - Candidate rings leave out nSD and nBuLay as they leave out NWell.
     - ``tests/test_guard_ring.py`` (a ring under each layer).
   * - K7
     - Mutations that no test saw
     - A check that took overlap for inside, a device match of 3 um instead of 2.5 nm, a bench that took unequal sides
       and a 15% limit off by a little all passed the tests.
     - low
     - Cases added just past each of them.
     - ``tests/test_guard_ring.py`` (a device 5 nm into the ring, a match 2 and 3 nm off), ``tests/test_pair_gm.py``
       (3 against 2 devices, 14.9% and 15.1%).
   * - K8
     - A failing PCell gave an empty device
     - ``kit_device("npn13G2", ..., Nx="x")`` printed the PCell's traceback and returned an empty cell. Nx = 20
       drew twenty emitters.
     - low
     - An empty variant is a KitError. The range stays the generator's to check (H4), since the PCell declares none
       that KLayout enforces.
     - ``tests/test_kitcells.py``; ``tests/test_hbt.py`` for the range.
   * - K9
     - Side P sits at both ends of the row
     - In pex CN has 3.11 against CP's 2.87 fF to VSS in hbt_pair_min, and 33.65 against 31.89 fF in hbt_pair_max.
     - low
     - None. About 0.1% of a tank of 1 pF, noted in doc/hbt_pair.md.
     - signoff's pex of the gallery.
   * - K10
     - The figures named no commit of their own
     - The note named 79ac237 with uncommitted work on top.
     - low
     - The note names the commit that made its figures.
     - doc/hbt_pair.md.

Findings of the tail mirror, the base bias, the resistors and the MIM arrays
----------------------------------------------------------------------------

These cases were found while the mirror, the poly resistor and the cap_cmim array generators, the mirror's bench and
our latch-up check were built. The DRC, LVS and pex results are signoff's runs of scratch configurations on the working
tree of this change and then of signoff/gallery.toml in ``make check``. The probes of T1 ran ngspice on mirror netlists
outside the repository, and are not part of it.

.. list-table::
   :header-rows: 1
   :widths: 5 12 28 7 26 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The reference ran at the wrong drain voltage
     - With IREF forced into VB and no cascode, the reference's drain sat at VB, about 1.2 V, while the tail's sat at
       about 0.45 V. Channel-length modulation then gave a tail of 10.6 to 13.2 IREF for N = 16 over the drain range
       0.2 to 0.6 V and the five corners.
     - high
     - A cascode (3 by 1 um, gate and drain on VB) holds the reference's drain at D0, about 0.5 V at tt. The tail
       reads 13.90 to 16.46 IREF over the same range and corners.
     - The row mirror_ratio_error of signoff/gallery.toml at every corner (doc/mirror.md); ``tests/test_mirror_bench.py``
       (the ratio at equal drain voltages within 10% of N for the three cells).
   * - T2
     - The ratio moves with the tail's drain
     - The tail's drain follows the pair's emitters, so its current over IREF falls to 13.90 at 0.2 V and sf_capbcs,
       13.1% below N.
     - medium
     - None in the drawing. Our own row holds the error at 15%, so that the 2.4 mA clamp of the amplitude loop stays
       below 2.76 mA, inside the 3 mA of the tail_current row.
     - The row mirror_ratio_error (worst 13.12% at sf_capbcs).
   * - T3
     - The pair's base current comes out of IREF
     - VB is both the mirror's input and the base feed, so the base current of an npn13G2 of Nx = 8 hanging from VB
       lowers the tail by 0.6% at fast up to 5.0% at sf_capbcs.
     - low
     - None. The headroom is taken on the sweep's own curve, and the shares are written in doc/mirror.md. The
       amplitude loop of a later step steers the tail through VB, so it sees this error as one more load.
     - The bench's hang_ratio at every corner.
   * - T4
     - The replica's density holds only for one ratio
     - The replica npn13G2 of Nx = 1 carries about 2 IREF, the pair's density (8 stripes at 16 IREF) only for N = 16.
       At N = 12 the pair's VBE is about 7 mV below the replica's, which lowers the tail's VDS as much (a hand value).
     - low
     - None. The core uses N near 16, and the headroom row holds 0.24 V against 0.1 V.
     - The row mirror_headroom (least 0.243 V at fast).
   * - T5
     - A narrow or short unit could not be drawn
     - At a finger width of 0.3 um the drain's Via1 did not fit between the V1.c1 endcaps, and its Metal1 was
       0.087 um2, under M1.d. At a length of 0.13 um the gate bar was narrower than a contact.
     - medium
     - The endcap counts the array's own enclosure, the drain's Metal1 grows below the Activ to M1.d's area, and a
       short gate's bar is widened evenly about the gate. mirror_min is now the smallest allowed unit, and the
       ground pin moved to the ring's left end, clear of the source stripes.
     - signoff's drc and lvs of mirror_min; ``tests/test_mos.py`` (both range ends drawn). A scratch run of two more
       edge cells (ratio 20 with 0.3 by 2 um units, and with 10 by 0.13 um units) passed drc and lvs once.
   * - T6
     - mirror_min cannot be biased
     - Units of 0.3 by 0.13 um need 1.14 V of VGS at 100 uA, so VB sits at 1.95 V, above VTANK, and the replica
       npn13G2 saturates. The cascode's gate and drain sit at 1.95 V as well.
     - low
     - None at first. The review raised it to high (U2), and the generator now refuses such units.
     - Superseded by U2.
   * - T7
     - A bent resistor could be drawn broken
     - Stripe spaces of 0.365 to 0.395 um let an rppd PCell stop part way, and wider spaces gave pSD.b and EXTB.b
       notches, or an rhigh with an even bend count that Magic did not extract.
     - medium
     - The generator refuses a space above twice Rppd.b or Rhi.c (0.36 um), and reads the bend limit from the kit.
     - ``tests/test_resistor.py`` (spaces just inside and past the limit, a PCell that stops part way).
   * - T8
     - A resistor's value is compared by no LVS
     - signoff compares w and l and counts bends into the length, but not the resistance.
     - low
     - The model value is compared with the process specification's figures within 10% and with an ngspice
       operating point within 2%.
     - ``tests/test_resistor.py``; doc/resistor.md.
   * - T9
     - The MIM wiring moves the bank's ratios
     - In mim_array_max the tracks add 9.2, 5.9, 5.5 and 5.7% to the four weights, so C1/C0 reads about 3% low and
       C3/C0 3.2% low, about 2 Cf on 64 Cf. Neighbouring bottom-plate nets couple by up to 93 fF.
     - medium
     - None yet. The trim cell must weigh it against the monotonic and step_max rows.
     - ``study:mim_array_wiring`` in signoff/pending; doc/mim_array.md.
   * - T10
     - The kit's smallest cmim breaks TM1.a
     - Below a side of about 2.4 um the PCell draws TopMetal1 1.26 um wide, under 1.64 um.
     - low
     - The generator widens it to TM1.a.
     - signoff's drc of mim_array_min (1.145 um units).
   * - T11
     - The MIM capacitance test cannot see one unit
     - The kit's cap_cmim model and the process specification use the same area and fringe terms, so the 10%
       comparison would pass one unit missing from 64.
     - low
     - The test also counts each weight's units.
     - ``tests/test_mim.py``.
   * - T12
     - The kit's LU.b passes N+ that lies partly out of reach
     - The kit's deck grows the ties in 0.5 um octagon steps to 20 um and flags only an N+ shape that touches none of
       the grown area, so an N+ area whose far end lies beyond 20 um passes. Sizing by an octagon also misses three of
       our four 20.005 um cases.
     - medium
     - Our own check finds the farthest point of each N+ area from the ties exactly (to 1 nm, U5), requires a Cont in
       each tie, and counts the npn13G2's collector Activ as N+, as the deck does. It can fail a layout that the
       kit's DRC passes.
     - ``tests/test_latchup.py`` (19.995 and 20.005 um at a far edge, a far corner, between two ties and among four);
       ``make latchup`` on every gallery cell (worst 8.22 um, mirror_typ and mirror_max); the fault
       ``mirror_ring_far`` of signoff/gallery.toml, a ring 21 um clear that make ringcheck passes and make latchup
       fails.

Findings of the review of the tail mirror and the LU.b check
------------------------------------------------------------

A helper that had no part in the work looked for failing cases in the two commits of the tail mirror, the base bias,
the resistors, the MIM arrays and our latch-up check. It read their changes to the generators, the bench and its post
script, the five test files, the latch-up cases and the fault, the three notes, signoff/gallery.toml and
signoff/pending, and ran the test files and its own ngspice decks on the schematics at the five corners. It ran no
signoff check, no extracted netlist, no mismatch and no MIM wiring measurement, and it did not read this table, the
README or the gallery digest. The fixes were then checked by signoff's drc, lvs, pex and spec runs in ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 5 12 28 7 26 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The bias loop oscillates
     - VB, X and D0 close a loop through the replica npn13G2, XM0 and the cascode, and only IREF and the devices'
       own capacitance load VB. After a 1 uA kick of 1 ns, mirror_typ and mirror_max oscillated at every corner
       with VB swinging 0.68 to 1.60 V and a period of 2.5 to 3.8 ns. Opened at XM0's gate, mirror_typ's loop read
       -3.4 to -15.7 degrees of phase margin. The bench solved only operating points, so its figures described a state
       the cell never holds.
     - high
     - A cap_cmim XCB from VB to VSS of 1.4 fF per um2 of gate on X makes VB the dominant pole (0.053, 1.066 and
       2.578 pF in the three cells). The margin is 64.5 to 78.1 degrees, and the tail current overshoots a step of
       IREF by 2.59 to 6.39% on the extracted netlist.
     - ``tests/test_mirror_bench.py`` (the margin at least 60 degrees, three cells at five corners); the row
       mirror_step_overshoot of signoff/gallery.toml at every corner; the fault ``mirror_cap_small``, whose
       smaller XCB must fail that row.
   * - U2
     - mirror_min put VB above VTANK
     - Units of 0.3 by 0.13 um put VB 0.35 to 0.54 V above VTANK at every corner, which forward-biases the pair's
       base-collector junctions at rest. DRC, LVS, the ring check and the latch-up check all passed.
     - high
     - The generator refuses a unit below W/L 10 or shorter than 0.5 um. mirror_min is now 12 units of 5 by 0.5 um,
       and VB lies 0.084 to 0.429 V below VTANK over the three cells and five corners.
     - ``tests/test_mirror_bench.py`` (VB at least 50 mV below VTANK, three cells at five corners);
       ``tests/test_mos.py`` (a unit just below W/L 10 and one just shorter than 0.5 um, refused).
   * - U3
     - The IREF pin sits above VDD
     - IREF is forced into VB, so the pin sits at 1.22 to 1.27 V, above VDD at four corners and only 0.160 V below
       VTANK at fs_capwcs, 0.116 V when IREF is steered to 1.4 times. A reference on the 1.2 V domain cannot feed it.
     - medium
     - None in the cell. The architecture places IREF at VB and asks the datasheet for the pin's voltage, but leaves
       the reference's supply open. The bench prints VDD and VTANK less the pin's voltage at every corner, and the
       question goes back to the architecture.
     - ``study:iref_compliance`` in signoff/pending; doc/mirror.md.
   * - U4
     - No test saw the replica at the wrong density
     - With the replica npn13G2 at Nx = 2, half the pair's density, every mirror test still passed, because the hand
       value built its bare npn13G2 at Nx = 1.
     - medium
     - The bare device takes the generator's Nx, and a test compares the replica's VBE with the hanging npn13G2's.
       With Nx = 2 the review saw them 15 to 20 mV apart.
     - ``tests/test_mirror_bench.py`` (within 5 mV at tt).
   * - U5
     - The latch-up check stalled where three ties are equally far
     - An N+ box inside a tie ring with one small tie above it ended undecided after 200000 cells, because the
       two-tie bound is not exact at a three-way point and the search refined to 0.01 nm after the verdict was
       settled. The check failed closed, so no bad layout passed.
     - medium
     - The worst distance is now found to 1 nm, still on the verdict's side of the limit. Both cases decide within
       20000 cells, and the cases at 19.995 and 20.005 um still pass and fail.
     - ``tests/test_latchup.py`` (a failing and a passing three-way case).
   * - U6
     - The headroom is taken at a 10% loss of current
     - At tt that knee (0.188 V) lies below the tail unit's VDSS (0.226 V). At 2% loss the headroom is 0.062 to
       0.090 V, under the row's 0.1 V at every corner.
     - medium
     - The post script prints the headroom at 2% beside the row's, a test holds the tail 0.1 V above its VDSS at
       every corner (0.195 to 0.231 V), and doc/mirror.md says which the row holds and why. No limit changed.
     - ``tests/test_mirror_bench.py`` (a sweep whose 2% and 10% knees lie on different segments; the tail above
       VDSS at five corners).
   * - U7
     - The unit's length had no upper bound
     - The generator drew units of 20 and 50 um length, while the kit's PCell allows 10 um.
     - low
     - The generator reads the kit's least and greatest length and greatest width per finger.
     - ``tests/test_mos.py`` (10.01 um refused).
   * - U8
     - A constant was unused, and the reference's drain sits above the tail's
     - REPLICA_UNITS was never read. The cascode holds D0 at 0.42 to 0.59 V against the tail's 0.41 to 0.47 V.
     - low
     - The constant is gone. The drain offset stays, as T1 and doc/mirror.md describe.
     - ``tests/test_mirror_bench.py`` (the ratio at equal drains).

Findings of the review of the mirror's fix
------------------------------------------

A second helper that had no part in the work looked for failing cases in the commit that answers U1 to U8. It read
that commit, doc/mirror.md, the rows above and the architecture's Part 3 on VB, extracted the connectivity of the
three gallery mirrors and four edge sizes with the klayout module, and ran the mirror test files and its own ngspice
decks on the schematics. It ran no signoff check, no extracted netlist and no mismatch, and did not apply the fault
patch with git.

.. list-table::
   :header-rows: 1
   :widths: 5 12 28 7 26 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A negative phase margin passed
     - The test's phase_margin folded the phase into plus or minus 180 degrees before adding 180, so true margins of
       -3.4 to -15.7 degrees read 344 to 357, and mirror_typ without XCB passed at every corner.
     - high
     - The phase is unwrapped from DC, must start within 45 degrees of 0, and the margin is 180 plus the phase at
       the crossing. mirror_typ without XCB now reads -3.4 to -15.7 degrees.
     - ``tests/test_mirror_bench.py`` (made-up loops at -90, -10, 59.9, 60.1 and 120 degrees, and one of positive
       feedback, which fails).
   * - V2
     - A run that stopped early gave a small overshoot
     - step_response did not check the run's end, so the made-up response of 16.3% overshoot cut at 26 ns read 0.09%.
     - medium
     - The run must reach 150 ns.
     - ``tests/test_mirror_bench.py`` (the same cut run, which fails).
   * - V3
     - Sizes at the bound leave VB close to VTANK
     - Four fingers of 1.25 um by 0.5 um keep VB 64 mV below VTANK at fs_capwcs, and mirror_min 84 mV, while the
       rule's comment spoke of 0.1 V. With IREF steered to 1.4 times, mirror_min keeps 36 mV at fs_capwcs and 48 mV
       at slow.
     - medium
     - The comment now gives the figures at the bound. The test also runs at 1.4 IREF, and mirror_min's two misses
       are listed. The core will use units of its own sizing.
     - ``tests/test_mirror_bench.py``; ``invariant:vb_below_vtank`` rows in signoff/pending.
   * - V4
     - The margin depends on the pair hanging from VB
     - With nothing on VB the margin fell to 59.0 degrees for mirror_typ and 57.3 for mirror_min at fast, below the
       60 of the rule's comment. The loop stays stable.
     - medium
     - None in the cell. The comment names the pair hanging, and doc/mirror.md says that the core's benches must
       show the loop settled with the base resistors.
     - doc/mirror.md; the core's benches of the next steps.
   * - V5
     - The bench took any step
     - step_response accepted a falling step or a tiny one, though the deck always raises IREF by a tenth.
     - low
     - The post script requires a rise of 5 to 20% of the tail current.
     - ``tests/test_mirror_bench.py`` (4.9, 5.1, 19.9 and 20.1% and a fall).
   * - V6
     - The loop break unloads X
     - Opening the loop at XM0's gate takes that one gate off X, so the margin reads a little high. Not measured.
     - low
     - None. One gate of the 19 to 23 on X.
     - doc/mirror.md.
   * - V7
     - The margins without XCB did not come from the committed deck
     - doc/mirror.md gave -5 to -17 degrees from a hand deck, while the test's deck gives -3.4 to -15.7.
     - low
     - The note gives the test deck's figures and says how they were run.
     - doc/mirror.md.

Findings on the mirror and MIM array notes
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 12 28 7 26 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Notes claimed too much
     - mirror_min lifts VB above VTANK at the slow cold crossing, and the MIM ladder falls from code 63 to 64 with
       the off plates floating.
     - medium
     - The README, the notes and signoff/pending say so.
     - ``unbuilt:crossings_run``, ``study:mim_array_wiring``.
