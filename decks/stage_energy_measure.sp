* {cell} stage {stage} energy measures, inserted before the arc deck's .end
* Save each channel current of the stage output net, since ngspice keeps no device vector unasked.
.save all {device_currents}
.control
run
let opposing = {opposing_current}
let pull_up = {pull_up_current}
meas tran opposing_charge integ opposing from={t_one} to={t_three}
meas tran pull_up_charge integ pull_up from={t_start} to={t_stop}
quit
.endc
