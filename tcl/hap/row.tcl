# Row template: the sg13g2_stdcell row every hap cell sits in.  Values in microns,
# cell origin at the lower-left of the abutment box.  tests/10_row checks each value
# against scripts/measure_row.py's measurement of the kit's own cells
# (reports/row_measure.txt holds the measurement and the spread over the kit).
namespace eval hap {
    variable row {
        height      3.78
        site        0.48
        rail_width  0.44
        rail_layer  Metal1
        rail_xext   0.0
        nwell_ybot  1.75
        nwell_ytop  4.17
        nwell_xext  0.24
        tap_policy  in-cell
        tap_activ_halfheight 0.15
        tap_activ_xext 0.0
        tap_cont_pitch 0.48
        tap_cont_offset 0.16
        psd_tap_ytop 0.18
        psd_tap_xext 0.07
        psd_pmos_ybot 1.76
        psd_pmos_ytop 3.6
        psd_pmos_xext 0.07
    }
    # Rails and taps are centred on y=0 and y=height (so a row mirrored about x
    # shares them); the tap pSD band is symmetric about y=0 (ybot = -psd_tap_ytop).
    # One tap contact per site, tap_cont_offset from the site's left edge.
}
