// Bit offset of one neighbour, from the error sign against the neighbour's transitions.
module rx_align (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        enable,
    input  logic        use_override,
    input  logic [4:0]  offset_override,
    input  logic [7:0]  settle,
    input  logic [11:0] words,
    input  logic [1:0]  bit_shift,    // -1 or +1 when the sampling code has moved by one UI
    input  logic [7:0]  err_sample,   // error word one cycle behind the newest history word
    input  logic [95:0] history,      // three neighbour words, oldest in bits 31:0
    output logic [4:0]  offset,       // two's complement, -16 to +15 bits
    output logic [15:0] best,
    output logic [15:0] second,
    output logic        fail,
    output logic        done
);

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, SEARCH, DECIDE, FINISHED} phase_t;

  phase_t                   phase;
  logic [7:0]               settle_count;
  logic [11:0]              word_count;
  logic [11:0]              word_total;
  logic [4:0]               candidate;
  logic [4:0]               best_index;
  logic [17:0]              correlation [32];
  logic [4:0]               word_sum [32];
  logic [17:0]              magnitude;
  logic [15:0]              magnitude_clipped;
  logic                     stands_out;
  logic signed [5:0]        corrected;

  // CORRELATION OF ONE WORD
  // Sample i sits at bit 8*(i/2) + 6 + i%2 of the word and meets neighbour bit m = 32 + that + offset.
  always_comb begin
    for (int c = 0; c < 32; c++) begin
      word_sum[c] = '0;
      for (int i = 0; i < 8; i++) begin
        if (history[22 + 8*(i/2) + (i%2) + c + 1] != history[22 + 8*(i/2) + (i%2) + c]) begin
          if (err_sample[i] == history[22 + 8*(i/2) + (i%2) + c + 1]) word_sum[c] = word_sum[c] + 5'd1;
          else                                 word_sum[c] = word_sum[c] - 5'd1;
        end
      end
    end
  end

  // SEARCH
  logic [17:0] candidate_value;

  assign word_total        = (words == 12'd0) ? 12'd1 : words;
  assign candidate_value   = correlation[candidate];
  assign magnitude         = candidate_value[17] ? -candidate_value : candidate_value;
  assign magnitude_clipped = (magnitude > 18'hffff) ? 16'hffff : magnitude[15:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      settle_count <= '0;
      word_count   <= '0;
      candidate    <= '0;
      best_index   <= 5'd16;
      for (int c = 0; c < 32; c++) correlation[c] <= '0;
      offset       <= '0;
      best         <= '0;
      second       <= '0;
      fail         <= 1'b0;
    end else if (!active) begin
      phase <= IDLE;
    end else begin
      case (phase)
        IDLE: begin
          settle_count <= '0;
          word_count   <= '0;
          for (int c = 0; c < 32; c++) correlation[c] <= '0;
          best         <= '0;
          second       <= '0;
          fail         <= 1'b0;
          if (use_override) begin
            offset <= offset_override;
            phase  <= FINISHED;
          end else begin
            phase <= SETTLE;
          end
        end

        SETTLE: begin
          settle_count <= settle_count + 8'd1;
          if (settle_count >= settle) phase <= COUNT;
        end

        COUNT: begin
          for (int c = 0; c < 32; c++)
            correlation[c] <= correlation[c] + 18'($signed(word_sum[c]));
          word_count <= word_count + 12'd1;
          if (word_count + 12'd1 >= word_total) begin
            candidate <= '0;
            phase     <= SEARCH;
          end
        end

        SEARCH: begin
          if (magnitude_clipped > best) begin
            second     <= best;
            best       <= magnitude_clipped;
            best_index <= candidate;
          end else if (magnitude_clipped > second) begin
            second <= magnitude_clipped;
          end
          candidate <= candidate + 5'd1;
          if (candidate == 5'd31) phase <= DECIDE;
        end

        DECIDE: begin
          offset <= corrected[4:0];
          fail   <= !stands_out;
          phase  <= FINISHED;
        end

        default: ;
      endcase

      // A lost grant pauses the count and settles again
      if (!enable && (phase == SETTLE || phase == COUNT)) begin
        settle_count <= '0;
        phase        <= SETTLE;
      end
    end
  end

  // DECISION
  // A code moved down by one UI samples each label one bit early, so the offset found is one low.
  always_comb begin
    corrected = $signed({1'b0, best_index}) - 6'sd16 - 6'($signed(bit_shift));
    if (corrected > 6'sd15) corrected = 6'sd15;
    if (corrected < -6'sd16) corrected = -6'sd16;
  end

  // The peak must clear the next by a quarter count a word, four sigma of the count on random bits. A ratio
  // test fails where crosstalk decides nearly every error sample, because the sign then agrees with the
  // neighbouring transition almost as often as with the true one.
  assign stands_out = {2'b00, best} >= {2'b00, second} + {8'd0, word_total[11:2]}
                   && {best, 1'b0} >= {5'd0, word_total};

  assign done = phase == FINISHED;

endmodule
