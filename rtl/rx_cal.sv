// Slicer trim calibration by successive approximation, four slicers at once.
module rx_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic [7:0]  settle,
    input  logic [15:0] words,
    input  logic [31:0] data_word,
    input  logic [7:0]  err_word,
    output logic [23:0] trims,      // data even, data odd, error even, error odd
    output logic [3:0]  fail,
    output logic        done
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FINISHED} phase_t;

  phase_t           phase;
  logic [5:0]       offset_binary [4];
  logic [5:0]       decided [4];
  logic [2:0]       trial_bit;
  logic [7:0]       settle_count;
  logic [15:0]      word_count;
  logic [15:0]      word_total;
  logic             last_word;
  logic [19:0]      ones [4];
  logic [19:0]      ones_next [4];
  logic [4:0]       word_ones [4];
  logic [19:0]      data_half, err_half;
  logic [3:0]       keep;

  // ONES IN THIS WORD
  always_comb begin
    for (int s = 0; s < 4; s++) word_ones[s] = '0;
    for (int i = 0; i < 16; i++) begin
      word_ones[0] = word_ones[0] + {4'd0, data_word[2*i]};
      word_ones[1] = word_ones[1] + {4'd0, data_word[2*i + 1]};
    end
    for (int i = 0; i < 4; i++) begin
      word_ones[2] = word_ones[2] + {4'd0, err_word[2*i]};
      word_ones[3] = word_ones[3] + {4'd0, err_word[2*i + 1]};
    end
  end

  // MAJORITY AND TRIAL
  // Data slicers give 16 samples a word and error slicers 4.
  always_comb begin
    word_total = (words == 16'd0) ? 16'd1 : words;
    last_word  = word_count + 16'd1 >= word_total;
    data_half  = {1'b0, word_total, 3'd0};
    err_half   = {3'd0, word_total, 1'b0};
    for (int s = 0; s < 4; s++) ones_next[s] = ones[s] + {15'd0, word_ones[s]};
    keep[0] = ones_next[0] > data_half;
    keep[1] = ones_next[1] > data_half;
    keep[2] = ones_next[2] > err_half;
    keep[3] = ones_next[3] > err_half;
    for (int s = 0; s < 4; s++) begin
      decided[s] = offset_binary[s];
      if (!keep[s]) decided[s][trial_bit] = 1'b0;
      if (trial_bit != 3'd0) decided[s][trial_bit - 3'd1] = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      trial_bit    <= '0;
      settle_count <= '0;
      word_count   <= '0;
      fail         <= '0;
      for (int s = 0; s < 4; s++) begin
        offset_binary[s] <= 6'h20;
        ones[s]          <= '0;
      end
    end else if (!active) begin
      phase <= IDLE;
    end else begin
      case (phase)
        IDLE: begin
          for (int s = 0; s < 4; s++) offset_binary[s] <= 6'h20;
          trial_bit    <= 3'd5;
          settle_count <= '0;
          fail         <= '0;
          phase        <= SETTLE;
        end

        SETTLE: begin
          settle_count <= settle_count + 8'd1;
          word_count   <= '0;
          for (int s = 0; s < 4; s++) ones[s] <= '0;
          if (settle_count >= settle) phase <= COUNT;
        end

        COUNT: begin
          for (int s = 0; s < 4; s++) ones[s] <= ones_next[s];
          word_count <= word_count + 16'd1;
          if (last_word) begin
            for (int s = 0; s < 4; s++) offset_binary[s] <= decided[s];
            settle_count <= '0;
            if (trial_bit == 3'd0) begin
              phase <= FINISHED;
              for (int s = 0; s < 4; s++)
                fail[s] <= decided[s] == 6'h00 || decided[s] == 6'h3f;
            end else begin
              trial_bit <= trial_bit - 3'd1;
              phase     <= SETTLE;
            end
          end
        end

        default: ;
      endcase
    end
  end

  // The offset-binary code is the two's complement with its sign inverted.
  always_comb
    for (int s = 0; s < 4; s++) trims[6*s +: 6] = offset_binary[s] ^ 6'h20;

  assign done = phase == FINISHED;

endmodule
