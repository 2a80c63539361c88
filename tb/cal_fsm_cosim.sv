`timescale 1ns / 1ps

// d_cosim wrapper: one input vector and one output vector keep the port order fixed
module cal_fsm_cosim (
    input  logic [5:0]  inputs,
    output logic [17:0] outputs
);

  logic       short_en, fast, hold, ready;
  logic [1:0] st;
  logic [5:0] trim_l, trim_h;

  cal_fsm logic_block (
      .clk      (inputs[5]),
      .rst_n    (inputs[4]),
      .pd       (inputs[3]),
      .analog_ok(inputs[2]),
      .a        (inputs[1]),
      .b        (inputs[0]),
      .short_en (short_en),
      .fast     (fast),
      .hold     (hold),
      .ready    (ready),
      .st       (st),
      .trim_l   (trim_l),
      .trim_h   (trim_h)
  );

  assign outputs = {short_en, fast, hold, ready, st, trim_l, trim_h};

endmodule
