start_charged: whole monitor started into a bank charged in the series-parallel range
* Every cell at 1.2 V, VDDD present and the logic acting. The bottom cell asks for SP from the
* first decision on, and the harvester's 2 mA moves it by less than 0.1 V in the run. The post
* step counts every state that the bottom cell does not ask for, and every rail excursion
* outside 1.7 V to 3.6 V, from the first switch made to the end at 180 us, about 30 us after
* READY at every corner (150.5 us in the signoff sim runs).
.param vc0=1.2 vddd_host={vddd}
.csparam t_stop=180u
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/system_body.inc
.end
