namespace eval orvet::row {
    # um; heights from the cell's bottom edge, the centre line of the VSS rail
    variable row [dict create \
        site              HvSite \
        site_width        0.48 \
        m1_pitch          0.42 \
        m1_offset         0.00 \
        m2_pitch          0.48 \
        m2_offset         0.24 \
        tracks            15 \
        row_height        6.30 \
        rail_width        0.48 \
        n_band            {0.30 1.56} \
        gap_tracks        {2.10 2.52 2.94} \
        p_band            {3.16 5.11} \
        nwell_bottom      2.52 \
        nwell_over_top    0.31 \
        psd_band          {2.52 5.51} \
        tgo_band          {0.00 6.30} \
        ptap_band         {0.30 0.70} \
        ntap_band         {5.55 5.95} \
        tie_inset         0.62 \
        tap_width         1.92 \
        tap_pitch         36.00 \
        lu_margin         2.00 \
        activ_side        0.12 \
        upper_tracks      {Metal3 {0.42 0.00 H} Metal4 {0.48 0.24 V} Metal5 {0.42 0.00 H}
                           TopMetal1 {2.28 1.64 V} TopMetal2 {4.00 2.00 H}} \
    ]
    # site_width, m2_pitch: Metal2 pitch of the kit's technology LEF (0.48 um, vertical).
    # m1_pitch: Metal1 pitch of the kit's technology LEF (0.42 um, horizontal).
    # tracks x m1_pitch = row_height; Metal1 tracks lie at m1_offset + k * m1_pitch.
    # rail_width: Metal1 VDD and VSS rails, centred on the top and bottom cell edges (M1.a, M1.e).
    # n_band, p_band: where NMOS and PMOS Activ may lie (TGO.a, NW.d1, NW.c1, pSD.j1, pSD.i1).
    # gap_tracks: Metal1 tracks between the bands that carry poly contacts (Cnt.e).
    # nwell_bottom, nwell_over_top: NWell from nwell_bottom to row_height + nwell_over_top (NW.b / 2, NW.e1).
    # psd_band: MASKHINTS_PSD in every row cell (pSD.i1, pSD.j1, pSD.c, pSD.d, pSD.d1).
    # tgo_band: MASKHINTS_THKOX in every row cell, the whole cell (TGO.a, TGO.e, TGO.f).
    # ptap_band, ntap_band, tie_inset, tap_width: HVTAP's ties (TGO.a, NW.e1, NW.f1, pSD.d1).
    # tap_pitch: at most 2 x LU.a less tap_width less lu_margin, on the site grid.
    # activ_side: least distance of any Activ from a cell's side edge (Act.b / 2, on the grid).
    # upper_tracks: Metal3 to TopMetal2, {pitch offset direction}, from the technology LEF.

    proc get {key} {
        variable row
        return [dict get $row $key]
    }
    proc nwell_top {} { expr {[get row_height] + [get nwell_over_top]} }
    # Metal1 track heights strictly inside the cell, rails excluded.
    proc inner_tracks {} {
        set out {}
        for {set k 1} {$k < [get tracks]} {incr k} {
            lappend out [format %.2f [expr {[get m1_offset] + $k * [get m1_pitch]}]]
        }
        return $out
    }
}
