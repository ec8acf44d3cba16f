# Trim DAC layout: notch between the logic row's ring ties and their bar

## Failure

The first draw of the DAC's logic row with the shutdown gates (the NANDs
that make sela and selb, uncommitted) matched in LVS but failed DRC in
`signoff run signoff/csa_core.toml --only drc,lvs`: 40 of KLayout's m1.2 and
120 of Magic's met1.2 (met1 spacing under 0.14 um), all 0.095 um below the
met1 bar that joins the p devices' tap rings over the row.

## Cause

Each p device's ring is tied by an mcon, whose met1 pad is 0.35 um wide, and
a stub 0.32 um wide up to the bar. The pad stood 0.015 um out on each side of
the stub, and its top edge faced the bar's lower edge 0.095 um away: a notch
in one net that the spacing rule still counts.

## Fix

The stub is as wide as the mcon's pad (0.35 um), so pad, stub and bar form
one shape with no notch. The same check then passed DRC and LVS (commit
203d1f5).
