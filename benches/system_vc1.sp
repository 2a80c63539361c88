system_vc1: whole monitor from rest, cells precharged to 1.0 V
.param vc0=1.0 vddd_host={vddd}
.csparam t_stop=4.0m
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/system_body.inc

* expected states
* 1.0 V is above the 0.884 V threshold of the move to SP, so the first decision is SP, the
* harvester then takes the bank to AP, and the load takes it back down through SP to AS.
.control
echo SP AP SP AS > system.states
.endc
.end
