* models, which read a file beside them and come back to the first through a loop
.include "shared.spice"
.include "../continuous/models.spice"
