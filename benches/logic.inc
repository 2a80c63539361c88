* calibration logic for the benches: the mapped gate netlist in Icarus through d_cosim
* inputs clk rst_n pd analog_ok_d a_d b_d, outputs ready st1 st0 and the *_d controls of
* illas_analog; the deck gives vddd and the cal_fsm d_cosim model, and includes this once
* ngspice reads the model's sim_args path in lower case, so the project must sit in a folder
* whose path has no capitals, or the shim finds no netlist and the logic's outputs stay x

* single thresholds, because an input passing through a band between two thresholds reaches
* the logic as x. The shim hands over every input change of a time step at once, so an
* asynchronous input that is x on the same step as a clock edge puts x into the cell flops,
* where it spreads through the state. A clock through the band counts as two rising edges.
* 1 ps input delay instead of the default 1 ns, because Icarus cannot step back. When an
* output makes d_cosim cut a step, the retried step must not end before the input that caused it.
.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
.model clock_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high=1 t_rise=5n t_fall=5n

abridge_clock [clk] [d_clk] clock_in
abridge_in [rst_n pd analog_ok_d a_d b_d] [d_rst_n d_pd d_ok d_a d_b] logic_in
alogic [d_clk d_rst_n d_pd d_ok d_a d_b] [d_short d_fast d_hold d_ready d_st1 d_st0
+ d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_h5 d_h4 d_h3 d_h2 d_h1 d_h0] null cal_fsm
abridge_out [d_short d_fast d_hold d_ready d_st1 d_st0 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0
+ d_h5 d_h4 d_h3 d_h2 d_h1 d_h0]
+ [q_short q_fast q_hold q_ready q_st1 q_st0 q_l5 q_l4 q_l3 q_l2 q_l1 q_l0
+ q_h5 q_h4 q_h3 q_h2 q_h1 q_h0] logic_out

* output cells, each a 1 V bridge level scaled to the logic supply, so that an unpowered cell
* falls with VDDD, then an x1 cell's drive and its wire
.subckt logic_cell q y vddd
bdrive drive 0 v = v(q) * max(v(vddd), 0)
rdrive drive y 4k
cwire y 0 10f
.ends logic_cell
xo_short q_short short_d vddd logic_cell
xo_fast q_fast fast_d vddd logic_cell
xo_hold q_hold hold_d vddd logic_cell
xo_ready q_ready ready vddd logic_cell
xo_st1 q_st1 st1 vddd logic_cell
xo_st0 q_st0 st0 vddd logic_cell
xo_l5 q_l5 tl5_d vddd logic_cell
xo_l4 q_l4 tl4_d vddd logic_cell
xo_l3 q_l3 tl3_d vddd logic_cell
xo_l2 q_l2 tl2_d vddd logic_cell
xo_l1 q_l1 tl1_d vddd logic_cell
xo_l0 q_l0 tl0_d vddd logic_cell
xo_h5 q_h5 th5_d vddd logic_cell
xo_h4 q_h4 th4_d vddd logic_cell
xo_h3 q_h3 th3_d vddd logic_cell
xo_h2 q_h2 th2_d vddd logic_cell
xo_h1 q_h1 th1_d vddd logic_cell
xo_h0 q_h0 th0_d vddd logic_cell
