* model library of the model-file closure test
.lib tt
.include "continuous/parameters_tt.spice"
.include continuous/models.spice
.lib corners/sections.spice typical
.endl tt

.lib ff
.include "continuous/parameters_ff.spice"
.include continuous/models.spice
.endl ff
