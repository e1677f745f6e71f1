* fast corner models
.param corner = 2
