system_vc1: whole monitor from rest, cells precharged to 1.0 V
.param vc0=1.0 vddd_host={vddd}
.csparam t_stop=4.0m
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/system_body.inc
.end
