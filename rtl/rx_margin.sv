// Margin events of the error slicers in MISSION, with the sign of the error level alternated over fixed windows.
module rx_margin (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        restart,
    input  logic [15:0] window,
    input  logic [7:0]  settle,
    input  logic        negative_even,   // sign in use on the level outputs
    input  logic        negative_odd,
    input  logic [31:0] data_word,
    input  logic [7:0]  err_word,
    output logic        flip,
    output logic        counting,
    output logic [2:0]  margin_even,
    output logic [2:0]  margin_odd,
    output logic [2:0]  ones_even,
    output logic [2:0]  ones_odd,
    output logic [2:0]  zero_margin_even,
    output logic [2:0]  zero_margin_odd,
    output logic [2:0]  zeros_even,
    output logic [2:0]  zeros_odd
);

  // WINDOWS
  // Every window begins with settle words that are not counted, so the words still in flight from the other sign
  // and the reference nodes' settling never reach the counters. A window of 0 holds the written signs.
  logic [15:0] word_count;
  logic        settling;

  assign counting = active && !settling;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flip       <= 1'b0;
      settling   <= 1'b1;
      word_count <= '0;
    end else if (!active || restart) begin
      flip       <= 1'b0;
      settling   <= 1'b1;
      word_count <= '0;
    end else if (settling) begin
      word_count <= word_count + 16'd1;
      if (word_count >= {8'd0, settle}) begin
        settling   <= 1'b0;
        word_count <= '0;
      end
    end else if (window != 16'd0) begin
      word_count <= word_count + 16'd1;
      if (word_count + 16'd1 >= window) begin
        flip       <= !flip;
        settling   <= 1'b1;
        word_count <= '0;
      end
    end
  end

  // EVENTS
  // At +dLev a one whose error decision is low is an event, at -dLev a zero whose error decision is high.
  always_comb begin
    margin_even      = '0;
    margin_odd       = '0;
    ones_even        = '0;
    ones_odd         = '0;
    zero_margin_even = '0;
    zero_margin_odd  = '0;
    zeros_even       = '0;
    zeros_odd        = '0;
    for (int i = 0; i < 4; i++) begin
      if (!negative_even) begin
        ones_even   = ones_even + {2'd0, data_word[8*i + 6]};
        margin_even = margin_even + {2'd0, data_word[8*i + 6] && !err_word[2*i]};
      end else begin
        zeros_even       = zeros_even + {2'd0, !data_word[8*i + 6]};
        zero_margin_even = zero_margin_even + {2'd0, !data_word[8*i + 6] && err_word[2*i]};
      end
      if (!negative_odd) begin
        ones_odd   = ones_odd + {2'd0, data_word[8*i + 7]};
        margin_odd = margin_odd + {2'd0, data_word[8*i + 7] && !err_word[2*i + 1]};
      end else begin
        zeros_odd       = zeros_odd + {2'd0, !data_word[8*i + 7]};
        zero_margin_odd = zero_margin_odd + {2'd0, !data_word[8*i + 7] && err_word[2*i + 1]};
      end
    end
  end

endmodule
