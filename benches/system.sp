system: whole monitor on a scaled bank, from rest through AS SP AP SP AS
* cells at a quarter of the corner's rail, at most 0.8 V, so that the first decision is AS at every
* corner; a quarter of 3.6 V at fast_hot is above the 0.884 V threshold of the move to SP
.param vc0={min(vdd/4, 0.8)} vddd_host={vddd}
.csparam t_stop=4.3m
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/system_body.inc
.end
