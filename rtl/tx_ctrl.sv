// Transmit word source and 32-to-8 gearbox for one lane.
module tx_ctrl #(
    parameter int PHASE = 0   // PRBS-7 phase of this lane in bits, 0 to 126
) (
    input  logic        clk,
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic [1:0]  pattern,
    input  logic [31:0] payload,
    output logic [7:0]  tx_data,
    output logic [7:0]  seg_en,
    output logic        mid
);

  localparam logic [1:0] MISSION = 2'd0;
  localparam logic [1:0] PRBS    = 2'd1;
  localparam logic [1:0] MID     = 2'd2;

  // WORD SOURCE
  logic [31:0] prbs_word;
  logic [31:0] word;
  logic        word_toggle;

  prbs7_gen #(.PHASE(PHASE)) prbs (
      .clk  (clk),
      .rst_n(rst_n),
      .word (prbs_word)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word        <= '0;
      mid         <= 1'b0;
      seg_en      <= 8'hff;
      word_toggle <= 1'b0;
    end else begin
      case (pattern)
        MISSION: word <= payload;
        PRBS:    word <= prbs_word;
        default: word <= '0;
      endcase
      mid         <= pattern == MID;
      seg_en      <= 8'hff;
      word_toggle <= ~word_toggle;
    end
  end

  // GEARBOX
  // A new word is seen on the first clk2g edge after clk, whichever order the two edges are evaluated in.
  logic       toggle_seen;
  logic [1:0] byte_select;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      byte_select <= '0;
      tx_data     <= '0;
    end else begin
      toggle_seen <= word_toggle;
      if (word_toggle != toggle_seen) begin
        tx_data     <= word[7:0];
        byte_select <= 2'd1;
      end else begin
        tx_data     <= word[8*byte_select +: 8];
        byte_select <= byte_select + 2'd1;
      end
    end
  end

endmodule
