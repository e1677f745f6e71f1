* typical corner models
.param corner = 1
