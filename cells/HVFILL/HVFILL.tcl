# HVFILL: one site (0.48 um) of row: rails, NWell, ThickGateOx and pSD hints, no device.
namespace eval orvet::draw {
    begin HVFILL 1 "CORE SPACER"
}
