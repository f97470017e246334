# Base feed resistors

Each base of the pair is fed from VB through a kit poly resistor of some tens of kohm, which keeps the tank's swing off
the bias. src/dubtank/layout/resistor.py draws the kit's rppd or rhigh PCell with a Metal1 pin past each contact pad
and a ptap strip beside it. The PCell draws EXTBlock over the body and, for rhigh, nSD, which signoff's notes say
Magic leaves out of its own resistors. The generator refuses a device that lacks either, and a request that the PCell
would clamp or draw broken. A bent resistor's stripes must lie within twice the implant enclosure (Rppd.b, Rhi.c) of
each other, because wider spaces gave notches under pSD.b and EXTB.b, rhigh devices that Magic did not extract and
rppd PCells that stopped part way.

| cell | kind | w (um) | l (um) | bends | kit model (ohm) |
|---|---|---|---|---|---|
| resistor_rppd_min | rppd | 0.5 | 0.5 | 0 | 393.9 |
| resistor_rppd_typ | rppd | 1 | 77.6 | 0 | 20,006.8 |
| resistor_rhigh_typ | rhigh | 1 | 67.5 | 0 | 99,942.6 |
| resistor_rhigh_bent | rhigh | 1 | 33.1 | 1 | 99,821.2 |

resistor_rppd_typ is the 20 kohm feed of the core's first cut. The model value is the kit's typical model at 27 C: the
sheet resistance times the length over the effective width, where the kit applies its width offset twice (once in the
subcircuit and once in the r3_cmc model), plus the end resistance at each contact. A bend counts 2 weff / 1.85 of length
plus the stripe space.

tests/test_resistor.py compares the model value with a hand calculation from the sheet resistance, width offset and
end resistance of the SG13G2 process specification (sections 2.8 and 2.9) within 10%, where rppd_typ reads 0.6% and
rhigh_typ 4.3% apart because of the doubled offset, and with a 1 V ngspice operating point of each schematic
(`.lib cornerRES.lib res_typ`) within 2%, where the worst is 0.06% on resistor_rppd_min.

signoff's LVS compares w and l of each resistor and counts its bends into the length, but does not compare the
resistance, so the ngspice test stands in for the value. A probe of 36 bent cells with wider stripe spaces and 32
cells at spaces of 0.36 um or less (both kinds, 1 to 4 bends, widths 0.5 to 3 um) ran through signoff drc and lvs on a
scratch configuration. Every refused space but one failed drc or lvs (rppd with one bend at 0.365 um passed, and
is refused with the rest), and every accepted one passed. Rppd with 2 or more bends at narrow
widths below 0.36 um and the largest allowed sizes (100 bends, 1 mm) were not run.
