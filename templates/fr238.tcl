# Magic internal units (5 nm). The dense row meets no kit cell, so it has no hvtp. Like the kit's
# rows it leaves a band with no implant (1.02 to 1.24 um), because a tap's own implants must keep
# 0.38 um (nsd.2, psd.2) from those of the row cells beside it. Pins sit on the site grid
# (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j) in rows 1 to 5, because rows 0 and 6 touch the li1 rails.
set template [dict create \
    name fr238 \
    height 476 \
    site fr238 \
    site_width 92 \
    double_site fr238dbl \
    met1_rail 66 \
    li1_rail 34 \
    mcon_pitch 92 \
    nwell_y 238 \
    nsdm_top 204 \
    psdm_bottom 248 \
    implant_overhang 38 \
    hvtp_strip {} \
    pin_layer locali \
    pin_x {46 92} \
    pin_rows {102 170 238 306 374}]
