* parameters of the typical corner
.param vth0_shift = 0
