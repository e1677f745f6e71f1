* otpole device accuracy study: tables {tables}, worker {worker}
.lib {library} {process}
.option temp={temperature} reltol=1e-6 abstol=1e-15 vntol=1e-10

* Operating-point sources, with every node voltage referred to the bulk at ground.
* A PMOS sits on the mirrored nodes (suffix _m), so it sees bulk minus terminal voltages.
vg g 0 0
vd d 0 0
vs s 0 0
eg g_m 0 g 0 -1
ed d_m 0 d 0 -1
es s_m 0 s 0 -1

* Charge steps for the transient check: the gate moves with drain and source tied,
* then drain and source move together, so no channel current flows.
vtg tg 0 pwl({gate_steps})
vtj tj 0 pwl({diffusion_steps})
etg tg_m 0 tg 0 -1
etj tj_m 0 tj 0 -1

{devices}
.control
set filetype=binary
set appendwrite
{commands}
quit
.endc
.end
