* ------------------------------------------------------------------
* missing_include.lib  Kit-named sections that include a missing file
* ------------------------------------------------------------------
.lib tt_mm
.include "nokit_models.spice"
.endl tt_mm

.lib tt
.include "nokit_models.spice"
.endl tt
