system_novddd: whole monitor from rest, cells at 0.6 V with the logic supply absent
.param vc0=0.6 vddd_host=0
.csparam t_stop=6.5m
.include cells/illas_analog.spice
.include cells/illas.spice
.include build/logic.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/system_body.inc
.end
