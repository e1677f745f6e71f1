* sections of the corner files
.lib typical
.include "typical.spice"
.endl typical

.lib fast
.include "fast.spice"
.endl fast
