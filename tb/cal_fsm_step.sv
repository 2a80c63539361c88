`timescale 1ns / 1ps

// calibration logic for the offset bench, with a trim-step probe: the first clock edge that
// arrives while READY is high flips bit 4 of both codes, so each trip point moves by 16 steps
// and the bench measures its own step
module cal_fsm_step (
    input  logic [5:0]  inputs,
    output logic [17:0] outputs
);

  logic       short_en, fast, hold, ready;
  logic [1:0] st;
  logic [5:0] trim_l, trim_h;
  logic       moved;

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

  // the host stops the clock once READY is high, so no edge of the search reaches this flop
  always_ff @(posedge inputs[5] or negedge inputs[4]) begin
    if (!inputs[4])  moved <= 1'b0;
    else if (ready)  moved <= 1'b1;
  end

  wire [5:0] probe = {1'b0, moved, 4'b0000};

  assign outputs = {short_en, fast, hold, ready, st, trim_l ^ probe, trim_h ^ probe};

endmodule
