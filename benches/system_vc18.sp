system_vc18: whole monitor from rest, cells precharged to 1.8 V with the logic supply absent
.param vc0=1.8
.csparam t_stop=1.3m
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/system_nologic_body.inc

* expected states
* All-series would put 7.2 V on the rail, so the first state is all-parallel. The load then
* takes the bank down through series-parallel to all-series.
.control
echo AP SP AS > system.states
.endc
.end
