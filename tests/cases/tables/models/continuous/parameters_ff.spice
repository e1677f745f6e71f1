* parameters of the fast corner
.param vth0_shift = -0.02
