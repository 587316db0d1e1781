# Orvet

Orvet (Open Redundancy Verification Tests) is two things:

- **orvet_hv**, a 3.3 V row library for IHP SG13G2, drawn in Magic Tcl from the kit's thick-oxide
  devices `sg13_hv_nmos` and `sg13_hv_pmos` on its own site, `HvSite`;
- **the Orvet checks**, which judge how a sequential cell is built where the kit's DRC and LVS only
  say that it is clean and matches: Tcl QA over Magic-extracted netlists, KLayout DRC additions for
  triplicated flip-flops, and the ngspice studies that set their limits.

Row: 6.30 um high (15 Metal1 tracks of 0.42 um), site `HvSite` 0.48 um, Metal1 rails 0.48 um,
tap pitch at most 36.00 um; checked by `make test` of 2026-12-19: `tests/row.test` against the kit's
rules, and the drc and abutment checks of `signoff run signoff/orvet_core.toml` (HVINV_X1, HVTAP and
HVFILL between taps, and every pair of them in every flip). The reasons are in `docs/row.md`.

Built so far: HVINV_X1 (inverter, 3 sites), HVTAP (well and substrate ties, 4 sites) and HVFILL
(one site). Every other cell, check, study and fault of the plan stands in `signoff/pending`.

## Set-up

The machine needs Magic, KLayout, ngspice, Tcl with tcllib, GNU Make and GNU time, the IHP SG13G2
kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (its kit
platform's technology LEF is read), and the sign-off tool `signoff`, which the project needs and
does not ship. `.ci/run` installs the Debian packages (`make`, `time`, `tcl8.6`, `tcllib`).

    make          # every view (GDS, LEF, site LEF, ORFS tracks file) and the test circuits behind docs/ figures
    make test     # unit tests, then signoff run signoff/orvet_core.toml and signoff/orvet.toml

`make test` runs both sign-off configurations whole and fails if either fails. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed stands in
`signoff/pending`, and nothing is released while a row stands there.

## Layout of the repository

| folder | holds |
|---|---|
| `tech/` | `row.tcl` (every row number), `rowcheck.tcl` (the numbers against the kit's rules), `draw.tcl` (Magic drawing helpers), `build_cell.tcl`, and the generators of the site LEF and the tracks file |
| `cells/CELL/` | `CELL.tcl` layout, `CELL.spice` schematic written by hand, `CELL.v` model |
| `lef/` | LEF written by Magic, committed and compared with the rebuilt one by signoff's `[[rebuilt]]` |
| `signoff/` | `orvet_core.toml`, `orvet.toml`, their locked limits files, `pending` |
| `tests/` | tcltest files; `tests/cases/`: inputs written here, fault patches (`faults/`), test circuits behind figures in `docs/` (`row/`, `review2/`) |
| `docs/` | the row (`row.md`), cells, rules and studies as planned, the review table (`review.md`) |
| `doc/` | `design_review.rst`: the cases of the second review of the plan that held |

Generated and committed: `lef/*.lef` (Magic, from `cells/`), `lef/orvet_hv_site.lef`
(`tech/site_lef.tcl`) and `tech/make_tracks.tcl` (`tech/tracks.tcl`). GDS, extraction output and
logs stay in `build/`.
