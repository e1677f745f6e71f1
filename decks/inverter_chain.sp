* inverter chain of {stage_count} kit inverters, taper {taper}, loaded by {load_cell}
.lib {models} {process}
.include {netlist}
.temp {temp}
.options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7

* rails
vvpwr VPWR 0 {vpwr}
vvgnd VGND 0 0
vvpb VPB 0 {vpwr}
vvnb VNB 0 0

* input pulse, rising and later falling
vin n0 0 pwl({in_pwl})

* stages from decks/inverter_chain_stage.sp, then the load
{stages}

.tran {t_step} {t_stop}

* delay-threshold crossings of every stage node, from decks/inverter_chain_measure.sp
{measures}
.end
