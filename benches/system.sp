system: whole monitor on a scaled bank, from rest through AS SP AP SP AS
.param vc0={vdd/4} vddd_host={vddd}
.csparam t_stop=4.3m
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/system_body.inc
.end
