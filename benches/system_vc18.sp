system_vc18: whole monitor from rest, cells precharged to 1.8 V with the logic supply absent
.param vc0=1.8
.csparam t_stop=6.5m
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/system_nologic_body.inc
.end
