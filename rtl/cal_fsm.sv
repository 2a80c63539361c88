`timescale 1ns / 1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       analog_ok,
    input  logic       a,
    input  logic       b,
    output logic       short_en,
    output logic       fast,
    output logic       hold,
    output logic       ready,
    output logic [1:0] st,
    output logic [5:0] trim_l,
    output logic [5:0] trim_h
);

  localparam int FastCycles     = 8;
  localparam int WakeFastCycles = 16;
  localparam int BitCycles      = 6;
  localparam int SettleCycles   = 4;

  typedef enum logic [2:0] {
    Wait    = 3'd0,
    Boost   = 3'd1,
    Search  = 3'd2,
    Settle  = 3'd3,
    Deciding = 3'd4
  } state_t;

  state_t     state;
  logic [3:0] count;
  logic [2:0] bit_index;
  logic [5:0] code_l, code_h;
  logic       trim_valid;
  logic       ready_q;

  // two-flop synchronisers
  // ANALOG_OK's is cleared by PD as well, because the clock may be stopped through a
  // power-down and a stale high would skip the wait for the analog blocks
  logic [1:0] ok_sync, a_sync, b_sync;

  wire ok_clear_n = rst_n && !pd;

  always_ff @(posedge clk or negedge ok_clear_n) begin
    if (!ok_clear_n) ok_sync <= '0;
    else             ok_sync <= {ok_sync[0], analog_ok};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_sync <= '0;
      b_sync <= '0;
    end else begin
      a_sync <= {a_sync[0], a};
      b_sync <= {b_sync[0], b};
    end
  end

  wire analog_up = ok_sync[1];
  wire last_bit  = (bit_index == 3'd0);

  // clocks since pd fell
  // a wake counts FAST and settling from here, alongside the analog blocks' own wait,
  // rather than from ANALOG_OK
  logic [4:0] wake_count;

  wire wake_fast = (wake_count < 5'(WakeFastCycles));
  wire wake_done = (wake_count >= 5'(WakeFastCycles + SettleCycles - 1));

  always_ff @(posedge clk or negedge ok_clear_n) begin
    if (!ok_clear_n)     wake_count <= '0;
    else if (!wake_done) wake_count <= wake_count + 5'd1;
  end

  // sequencer and search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= Wait;
      count      <= '0;
      bit_index  <= 3'd5;
      code_l     <= 6'b100000;
      code_h     <= 6'b100000;
      trim_valid <= 1'b0;
      ready_q    <= 1'b0;
    end else if (!analog_up) begin
      state   <= Wait;
      count   <= '0;
      ready_q <= 1'b0;
    end else begin
      case (state)
        Wait: begin
          count <= '0;
          if (trim_valid && wake_done) begin
            state   <= Deciding;
            ready_q <= 1'b1;
          end else begin
            state <= Boost;
          end
        end

        Boost: begin
          count <= count + 4'd1;

          if (trim_valid) begin
            count <= '0;
            if (wake_done) begin
              state   <= Deciding;
              ready_q <= 1'b1;
            end
          end else if (count == 4'(FastCycles - 1)) begin
            count      <= '0;
            state      <= Search;
            bit_index  <= 3'd5;
            code_l     <= 6'b100000;
            code_h     <= 6'b100000;
          end
        end

        Search: begin
          count <= count + 4'd1;
          if (count == 4'(BitCycles - 1)) begin
            count <= '0;

            // keep the bit while the trip point is still below the shorted input
            if (!a_sync[1]) code_l[bit_index] <= 1'b0;
            if (!b_sync[1]) code_h[bit_index] <= 1'b0;

            if (last_bit) begin
              state <= Settle;
            end else begin
              bit_index <= bit_index - 3'd1;
              code_l[bit_index - 3'd1] <= 1'b1;
              code_h[bit_index - 3'd1] <= 1'b1;
            end
          end
        end

        Settle: begin
          count <= count + 4'd1;
          if (count == 4'(SettleCycles - 1)) begin
            count      <= '0;
            state      <= Deciding;
            trim_valid <= 1'b1;
            ready_q    <= 1'b1;
          end
        end

        Deciding: begin
          count <= '0;
        end

        default: state <= Wait;
      endcase
    end
  end

  always_comb begin
    short_en = 1'b0;
    fast     = 1'b0;
    hold     = 1'b0;

    // Nothing is shorted or held until ANALOG_OK has passed the synchroniser, because the
    // driver takes its first decision from the comparators' taps 450 ns after ANALOG_OK rises,
    // and the synchroniser's output follows at least one clock (1 us) later. HOLD rises with
    // it and SHORT a clock after, so the driver holds before the comparators' inputs move.
    case (state)
      Wait: begin
        fast = !trim_valid || wake_fast;
        hold = !trim_valid && analog_up;
      end
      Boost: begin
        fast     = !trim_valid || wake_fast;
        short_en = !trim_valid;
        hold     = !trim_valid;
      end
      Search: begin
        short_en = 1'b1;
        hold     = 1'b1;
      end
      Settle: begin
        hold = !trim_valid;
      end
      default: ;
    endcase
  end

  // the DAC inverts its MSB, so cleared trims give mid-scale
  assign trim_l = code_l ^ 6'b100000;
  assign trim_h = code_h ^ 6'b100000;

  // decisions pass straight through, as the clock may stop once ready
  assign ready = ready_q && analog_up && !pd;
  assign st    = {b && ready, a && ready};

endmodule
