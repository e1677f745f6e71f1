* model library whose typical section names a file that is not there
.lib tt
.include "continuous/absent.spice"
.endl tt
