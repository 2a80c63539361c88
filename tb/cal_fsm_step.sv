`timescale 1ns / 1ps

// calibration logic for the offset bench, with a trim-step probe: the first clock edge that
// arrives while READY is high flips bit 2 of both codes, so each trip point moves by 4 steps
// and the bench measures its own step
module cal_fsm_step (
    input  logic [5:0]  inputs,
    output logic [17:0] outputs
);

  logic [17:0] plain;
  logic        moved;

  cal_fsm_cosim logic_block (
      .inputs (inputs),
      .outputs(plain)
  );

  // the host stops the clock once READY is high, so no edge of the search reaches this flop
  always_ff @(posedge inputs[5] or negedge inputs[4]) begin
    if (!inputs[4])     moved <= 1'b0;
    else if (plain[14]) moved <= 1'b1;
  end

  wire [5:0] probe = {3'b000, moved, 2'b00};

  assign outputs = plain ^ {6'b0, probe, probe};

endmodule
