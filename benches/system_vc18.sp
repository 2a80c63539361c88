system_vc18: whole monitor from rest, cells precharged to 1.8 V with the logic supply absent
.param vc0=1.8
.csparam t_stop=3.2m
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/system_nologic_body.inc

* expected states
* Before the monitor has a supply, the rail capacitor charges from the bottom cell through p2t
* and p3t, which leaves that cell near 1.73 V, below the 1.7675 V rising threshold. The first
* decision is therefore series-parallel, the harvester then takes the bank to all-parallel, and
* the load takes it back down through series-parallel to all-series.
.control
echo SP AP SP AS > system.states
.endc
.end
