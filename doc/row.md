# The orvet_hv row

Every number here is in `tech/row.tcl`; `tech/rowcheck.tcl` checks each against the kit's rule
table (`sg13g2_tech_default.json` of the kit's KLayout deck) and the technology LEF, and
`tests/row.test` holds each rule just at its limit and one grid step past it. Rule names are those
of the SG13G2 Layout Rules, Rev. 0.4 (section 5 for layers, 7.2 for latch-up). Heights are from the
cell's bottom edge, which is the centre line of the VSS rail. Units are um.

## Numbers

| item | value | kit rule or source behind it |
|---|---|---|
| site `HvSite` width | 0.48 | Metal2 PITCH of the technology LEF (vertical) |
| row height | 6.30 = 15 x 0.42 | Metal1 PITCH of the technology LEF (horizontal); 15 tracks, chosen below |
| Metal1 tracks | y = 0.42 k, k = 0..15 | technology LEF; k = 0 and 15 are the rails |
| Metal2 tracks | x = 0.24 + 0.48 k | site centres; every signal pin covers two Metal2 tracks or two Metal1 tracks of one Metal2 track |
| Metal1 rails | 0.48 wide, centred on y = 0 (VSS) and y = 6.30 (VDD) | M1.a 0.16; wider than 0.3, so M1.e 0.22 to wires beside them |
| NMOS band | Activ within 0.30 to 1.56 (W up to 1.26) | TGO.a 0.27 below it |
| gap tracks | 2.10, 2.52, 2.94: poly contacts | Cnt.e 0.14 from both bands (2.10 - 0.08 - 1.56 = 0.46; 3.16 - 2.94 - 0.08 = 0.14) |
| PMOS band | Activ within 3.16 to 5.11 (W up to 1.95) | NW.c1 0.62 inside NWell (3.16 - 2.52 = 0.64) |
| NWell | 2.52 to 6.61 in every cell, full width | NW.d1 0.62 from the NMOS band (0.96); 0.31 past the top edge = NW.b / 2, so rows that share VDD overlap by NW.b |
| pSD hint (`MASKHINTS_PSD`) | 2.52 to 5.51, full width | pSD.j1 0.40 from NFET gates (0.96); pSD.i1 0.40 around PFET gates (0.64 below, 0.40 above); pSD.c 0.18, pSD.d 0.18 |
| ThickGateOx hint (`MASKHINTS_THKOX`) | 0 to 6.30, full width | the whole cell, so ThickGateOx is one shape across any abutment and fill gap (DR-6); TGO.e, TGO.f 0.86; TGO.a 0.27 over every Activ |
| substrate tie (HVTAP) | Activ 0.30 to 0.70, x 0.62 to 1.30 | TGO.a; NW.f1 0.62 to NWell (1.82); Cnt.c 0.07 |
| NWell tie (HVTAP) | Activ 5.55 to 5.95, x 0.62 to 1.30 | pSD.d1 0.03 from the pSD hint (0.04); NW.e1 0.62 of NWell above (0.66) and beside it when HVTAP ends a row (0.62) |
| HVTAP width | 1.92 (4 sites) | 2 x NW.e1 + a tie of 0.68 with two contacts |
| Activ to a cell's side | at least 0.12 | Act.b 0.21 between two abutted cells |
| tap pitch in a block | at most 36.00 (75 sites) | LU.a, LU.b 20.00: 2 x 20.00 - 1.92 (HVTAP) - 2.00 margin = 36.08, down to the site grid |
| tracks above Metal2 | Metal3 and Metal5 horizontal 0.42, Metal4 vertical 0.48 from 0.24; TopMetal1 2.28 from 1.64, TopMetal2 4.00 from 2.00 | technology LEF pitches; Metal1 to Metal5 cross on the row's grid |

Both hints are Magic cell properties; Magic ORs them into its ThickGateOx and pSD output, so the
layers no longer depend on the 0.27 um bloat of hv diffusion (DR-6). Magic still bloats each hv
diffusion by 0.27 um; where an Activ lies closer than that to a side edge, the bloat lies inside
the neighbour's full-width ThickGateOx, and every row ends in an HVTAP. Magic 8.3.629 saves these
two properties into the .mag without their values; `tech/draw.tcl` writes the values in
(`tests/mag_hints.test`), and on 2026-12-19 the three cells read back from `build/mag/` and written
out again gave the same shapes on every GDS layer as `build/gds/` (a one-off comparison in KLayout).

Generated from `row.tcl`, committed with their generators and compared by `[[rebuilt]]`:
`lef/orvet_hv_site.lef` (`tech/site_lef.tcl`) and `tech/make_tracks.tcl` (`tech/tracks.tcl`), the
ORFS `MAKE_TRACKS` file that replaces the kit platform's, whose Metal1 and Metal2 pitches are the
reverse of the row's pin grid (DR-14).

## Why 15 tracks: HVDFFR's densest column

The row height was chosen before HVDFFR (architecture section 4, with the clear through its
master's input stage, `doc/cells.md`) was drawn, from a sketch of its densest column. That column
is the master's feedback: a clocked NAND2 of the storage node
and RESET_B, whose pull-down is a stack of three NMOS (clock next to the output, then data, then
RESET_B) and whose pull-up is a clock PMOS over two parallel PMOS. At the middle gate of that stack,
the column holds, from the bottom:

```
 y (um)   layer use in the column                              Metal1 track
 6.30  == VDD rail (Metal1 0.48) =================================  k=15
 5.88     (blocked by the rail: M1.e)                              k=14
 5.46     horizontal wire: Q_N or slave node                      k=13
 5.11  -- top of PMOS band ------------------------------------------
 5.04     horizontal wire: CLK (to master and slave)              k=12
 4.62     horizontal wire: CLK_B                                  k=11
 4.20     wire: master node to the slave's transmission gate      k=10
 3.78     Metal1 strap of the parallel PMOS pair (RESET_B || X)   k=9
 3.36     (PMOS source/drain contacts of the clock PMOS)          k=8
 3.16  -- bottom of PMOS band (W_p up to 1.95 for the pair) -----------
 2.94     poly contact: clock gate                                k=7
 2.52  -- NWell and pSD edge --  poly contact: data gate          k=6
 2.10     poly contact: RESET_B gate                              k=5
 1.56  -- top of NMOS band ------------------------------------------
 1.26     horizontal wire: RESET_B (master input NAND2, both feedbacks) k=3
 0.84     horizontal wire over the uncontacted series gates        k=2
 0.30  -- bottom of NMOS band: three-high stack, W_n up to 1.26 ------
 0.42     (blocked by the rail: M1.e)                              k=1
 0.00  == VSS rail ===================================================  k=0
```

The three gates of the stack sit at a contacted pitch of 0.83 um (L 0.45 + 2 x Cnt.f 0.11 +
Cnt.a 0.16) or closer where the diffusion between them is not contacted, so their poly contacts
(0.30 um pads, Cnt.d) take one gap track each. With 15 tracks the column keeps three gap tracks for
them and eight Metal1 tracks for CLK, CLK_B, RESET_B and the latch nodes.

HVDFFR as drawn (`cells/HVDFFR/HVDFFR.tcl`, `doc/cells.md`) differs from this sketch, and the
row was enough for it. A horizontal Metal1 wire cannot cross the drain columns of the latch nodes,
so RESET_B runs in a poly lane below the NMOS band and both clock phases in two poly lanes above the
PMOS band, not on Metal1 tracks. With the NMOS at the top of its band and the PMOS at the foot of
its own, the column of the master's clocked NAND2 clock gate holds, from the bottom: the VSS rail,
the RESET_B poly lane, NMOS from 1.14 to 1.56, `m` in Metal1 on 2.10, the clock phase in poly on
2.52, the other phase's poly contact on 2.94, the PMOS from 3.16 to 4.00 beside a Metal1 strap, the
clock poly lane at 5.20 to 5.35 and the VDD rail. Two points of the sketch do not hold as drawn: a
wire on k = 10 (4.20) would lie 0.14 um from the Metal1 over a 0.84 um PMOS contact at the foot of
the band, under M1.b (0.18); and a poly contact on 2.94 (Metal1 top 3.07) is 0.11 um from a PMOS
contact's Metal1 that starts at the band foot, so HVDFFR starts every PMOS contact at 3.315.

A 13-track row (5.46 um) under the same rules gives NWell top 5.77, NWell tie top 5.15, pSD top
4.72, PMOS band 2.32 to 4.32, NWell 1.70 and NMOS band 0.30 to 1.08: W_n at most 0.78, two gap
tracks (1.68, 2.10) and seven other tracks (0.84, 2.52 to 4.20, 4.62). HVINV_X1's NMOS (0.84 um) would not fit, the
three-gate stack would share two poly-contact tracks with every crossing wire, and the hv PMOS,
which carries 0.47 times the hv NMOS current per um (`tests/cases/row/hv_idsat.sp` by `make cases`,
ngspice 45, `mos_tt`, 25 C, |VGS| = |VDS| = 3.3 V, W 1 um, L 0.40 and 0.45 um: 252 and 534 uA,
run of 2026-12-19), could not be made twice as wide as an NMOS of 1 um. The row is therefore
15 tracks, 6.30 um.

HVTMRDFF (68.64 um) is wider than the tap pitch, so it carries its own ties, HVTAP's pair at both
ends and between its copies (`doc/cells.md`, HVTMRDFF). Every Activ in it lies within 13.10 um of one
of them, and the Activ of its outer copies within 9.02 um (X1) and 10.22 um (X3). Its end ties lie
0.62 um inside its edges, as HVTAP's do, so for the cells beside it HVTMRDFF ends like an HVTAP. In a block HVTMRDFF is placed and fixed before the tap step, which leaves its span free of
HVTAP (`doc/block.md`).

## What checks the row

- `make unit` (`tests/row.test`): the numbers against the kit's rules, each rule just at and one
  step past its limit.
- `signoff run signoff/orvet_core.toml`, checks drc and abutment: HVINV_X1, HVTIE, HVTAP and HVFILL
  each between taps, and every pair of them in every flip, in rows that share rails, clean in the kit's
  KLayout deck with its extra rules (NW.e1, LU.a, ...).
