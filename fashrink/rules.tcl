# sky130A rule values in Magic internal units (5 nm), named as in the SkyWater periphery rules.
# The compactor moves shapes only in y, so each value below is the one that applies between
# edges facing each other vertically. An enclosure that may be met in either direction (licon.5c,
# licon.7, licon.8a, li.5, met1.5) is marked "side": the compactor asks for no more than the source
# already had in y, because a source short of it there meets it in x, which does not change.

namespace eval fashrink::rules {
    # MASKS
    # Magic types that make up each mask. A contact type lies on every plane it joins.
    variable masks [dict create \
        diff    {ndiff pdiff nsubdiff psubdiff ndiffc pdiffc nsubdiffcont psubdiffcont scnmos scpmos} \
        ndiff   {ndiff ndiffc scnmos} \
        pdiff   {pdiff pdiffc scpmos} \
        pactive {pdiff pdiffc scpmos psubdiff psubdiffcont} \
        nactive {ndiff ndiffc scnmos nsubdiff nsubdiffcont} \
        ntap    {nsubdiff nsubdiffcont} \
        ptap    {psubdiff psubdiffcont} \
        poly    {poly polycont scnmos scpmos} \
        gate    {scnmos scpmos} \
        licon   {ndiffc pdiffc polycont nsubdiffcont psubdiffcont} \
        polycon {polycont} \
        devcon  {ndiffc pdiffc} \
        tapcon  {nsubdiffcont psubdiffcont} \
        li      {locali ndiffc pdiffc polycont nsubdiffcont psubdiffcont viali} \
        mcon    {viali} \
        met1    {metal1 viali via1} \
        via1    {via1} \
        met2    {metal2 via1} \
        nwell   {nwell} \
        nsdm    {nsdm} \
        psdm    {psdm}]

    # types that the templates own: drawn anew for the target row, never in the order of the cell's own shapes
    variable template_types {nwell pwell nsdm psdm hvtp stdcell}

    # the only devices a source cell may hold, with the model that Magic extracts for each
    variable devices [dict create scnmos nfet_01v8 scpmos pfet_01v8]
    variable gate_length 30           ;# L = 0.15 um
    variable min_finger 84            ;# 0.42 um, the working minimum for both devices

    # RULES
    # width: an interval of the mask in one column is at least this tall
    variable width {
        {poly.1a     30 poly}
        {diff/tap.1  30 diff}
        {li.1        34 li}
        {met1.1      28 met1}
        {met2.1      28 met2}
        {nwell.1    168 nwell}
        {nsd.1       76 nsdm}
        {psd.1       76 psdm}
    }

    # spacing: facing intervals of two masks keep at least this gap; 0 forbids overlap only
    variable spacing {
        {poly.2      42 poly    poly}
        {poly.4      15 poly    diff}
        {diff/tap.3  54 diff    diff}
        {licon.2     34 licon   licon}
        {licon.14    38 polycon diff}
        {licon.9+psd.5a 47 polycon pdiff}
        {licon.9     22 polycon psdm}
        {licon.11    10 devcon  gate}
        {li.3        34 li      li}
        {ct.2        38 mcon    mcon}
        {met1.2      28 met1    met1}
        {via.2       34 via1    via1}
        {met2.2      28 met2    met2}
        {diff/tap.9  68 ndiff   nwell}
        {diff/tap.11 26 ptap    nwell}
        {nsd.2       76 nsdm    nsdm}
        {psd.2       76 psdm    psdm}
        {nsd/psd     0  nsdm    psdm}
        {nsd.7       26 nsdm    pactive}
        {psd.7       26 psdm    nactive}
        {nwell.2a   254 nwell   nwell}
    }

    # enclosure: an interval of the inner mask lies inside one of the outer mask by this much
    variable enclosure {
        {poly.8      26 gate    poly    all}
        {licon.5a     8 devcon  diff    all}
        {licon.5c    12 devcon  diff    side}
        {licon.7     24 tapcon  diff    side}
        {licon.8     10 polycon poly    all}
        {licon.8a    16 polycon poly    side}
        {li.5        16 licon   li      side}
        {ct.4         0 mcon    li      all}
        {met1.4       6 mcon    met1    all}
        {met1.5      12 mcon    met1    side}
        {diff/tap.8  36 pdiff   nwell   all}
        {diff/tap.10 36 ntap    nwell   all}
        {nsd.5a      25 ndiff   nsdm    all}
        {nsd.5b      25 ntap    nsdm    all}
        {psd.5a      25 pdiff   psdm    all}
        {psd.5b      25 ptap    psdm    all}
    }

    # fixed: each tile of these types keeps its source height (contact cuts and device W)
    variable fixed {
        {licon.1  {ndiffc pdiffc polycont nsubdiffcont psubdiffcont}}
        {ct.1     {viali}}
        {via.1a   {via1}}
        {W        {scnmos scpmos}}
    }

    # area: a lone rectangle of the mask keeps at least this area (internal units squared)
    variable area {
        {li.6        2244 li}
        {met1.6      3320 met1}
        {nsd.10b     2805 ntap}
        {psd.10b     2805 ptap}
    }

    # row edge: a shape that does not reach the rail keeps half the mask's spacing from the cell's
    # top and bottom edges, so that any cell of the row above or below, flipped, keeps the rule
    variable edge {
        {poly.2/2     21 poly}
        {diff/tap.3/2 27 diff}
        {licon.2/2    17 licon}
    }
}
