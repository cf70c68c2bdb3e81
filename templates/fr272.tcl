# Magic internal units (5 nm). Kit cells carry hvtp from 1.25 um to the top edge, so our pfet_01v8
# cells carry a strip at the VPWR edge, and their gates stay 0.18 um (hvtp.4) below it because no
# deck checks that rule against a mask hint.
set template [dict create \
    name fr272 \
    height 544 \
    site unithd \
    site_width 92 \
    double_site unithddbl \
    met1_rail 96 \
    li1_rail 34 \
    mcon_pitch 92 \
    nwell_y 261 \
    nsdm_top 203 \
    psdm_bottom 271 \
    implant_overhang 38 \
    hvtp_strip {506 582} \
    hvtp_tap_band {250 582} \
    pfet_gate_top 470 \
    pin_layer locali]
