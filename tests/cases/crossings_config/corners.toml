# ============================================================================
# corners.toml   two crossings for the record's tests
# ============================================================================

[[corner]]
name    = "ss_hot_1v08_wcs"
process = "ss"
vdd     = 1.08
temp    = 85
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[corner]]
name    = "ff_hot_1v08_bcs"
process = "ff"
vdd     = 1.08
temp    = 85
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"
