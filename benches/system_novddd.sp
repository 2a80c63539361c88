system_novddd: whole monitor from rest, cells at 0.6 V with the logic supply absent
.param vc0=0.6
.csparam t_stop=4.2m
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/system_nologic_body.inc
.end
