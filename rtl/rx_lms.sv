// Sign-sign LMS of the six tap codes over stepped clock phases.
module rx_lms (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        active,
    input  logic        enable,
    input  logic [5:0]  data_phase,
    input  logic [4:0]  quarter,
    input  logic [3:0]  phases,
    input  logic [1:0]  step,
    input  logic [7:0]  decimation,
    input  logic [15:0] rounds,
    input  logic [15:0] dwell,
    input  logic [15:0] average,      // final rounds whose codes are averaged
    input  logic [7:0]  settle,
    input  logic [23:0] range_limit,
    input  logic [4:0]  offset_a,
    input  logic [4:0]  offset_b,
    input  logic [1:0]  hold,         // neighbours whose taps stay put
    input  logic [7:0]  err_sample,   // error word one cycle behind the newest history word
    input  logic [95:0] history_a,
    input  logic [95:0] history_b,
    output logic [35:0] codes,        // two's complement, tap 0 in bits 5:0
    output logic [5:0]  clock_code,
    output logic        range_hit,
    output logic        done
);

  typedef enum logic [1:0] {IDLE, SETTLE, UPDATE, FINISHED} phase_t;

  localparam logic signed [5:0] CODE_MAX = 6'sd31;
  localparam logic signed [5:0] CODE_MIN = -6'sd31;

  phase_t      phase;
  logic [2:0]  phase_index;
  logic [15:0] round_count;
  logic [15:0] word_count;
  logic [7:0]  settle_count;
  logic [23:0] limit_count;

  // LIMITED SETTINGS
  logic [3:0]  phase_total;
  logic [1:0]  step_total;
  logic [4:0]  quarter_total;
  logic [7:0]  decimation_total;
  logic [15:0] round_total;
  logic [15:0] dwell_total;
  logic [15:0] average_start;

  always_comb begin
    phase_total      = (phases == 4'd0) ? 4'd1 : (phases > 4'd8) ? 4'd8 : phases;
    step_total       = (step == 2'd0) ? 2'd1 : step;
    quarter_total    = (quarter == 5'd0) ? 5'd1 : (quarter > 5'd16) ? 5'd16 : quarter;
    decimation_total = (decimation == 8'd0) ? 8'd1 : decimation;
    round_total      = (rounds == 16'd0) ? 16'd1 : rounds;
    dwell_total      = (dwell == 16'd0) ? 16'd1 : dwell;
    average_start    = (average == 16'd0) ? round_total - 16'd1
                     : (average >= round_total) ? 16'd0 : round_total - average;
  end

  // PHASE AND TABLE
  // A code beyond either end moves by one UI, and the neighbour bit moves with it.
  logic signed [4:0]  position;          // quarter UIs from the data phase
  logic signed [10:0] code_raw;
  logic signed [10:0] code_wrapped;
  logic signed [1:0]  bit_shift;
  logic signed [4:0]  tap_position;
  logic signed [4:0]  tap_edge;
  logic [2:0]         tap_bit_next [3];  // bit index from the aligned bit, -3 to +3
  logic [2:0]         tap_boundary_next;

  always_comb begin
    position = ($signed({2'b00, phase_index}) - $signed({1'b0, phase_total >> 1}))
             * $signed({3'b000, step_total});
    code_raw = $signed({5'd0, data_phase}) + position * $signed({6'd0, quarter_total});
    bit_shift    = 2'sd0;
    code_wrapped = code_raw;
    if (code_raw > 11'sd63) begin
      code_wrapped = code_raw - $signed({4'd0, quarter_total, 2'b00});
      bit_shift    = -2'sd1;
    end else if (code_raw < 11'sd0) begin
      code_wrapped = code_raw + $signed({4'd0, quarter_total, 2'b00});
      bit_shift    = 2'sd1;
    end
    if (code_wrapped > 11'sd63) code_wrapped = 11'sd63;
    if (code_wrapped < 11'sd0) code_wrapped = 11'sd0;

    // Tap j sees the neighbour 2 - 2j quarter UIs from the victim sample.
    tap_position      = '0;
    tap_edge          = '0;
    tap_boundary_next = '0;
    for (int j = 0; j < 3; j++) begin
      tap_position         = position + 5'sd2 - 5'(2*j);
      tap_edge             = tap_position + 5'sd2;
      tap_bit_next[j]      = 3'(tap_edge >>> 2);
      tap_boundary_next[j] = (tap_edge & 5'sd3) == 5'sd0;
    end
  end

  logic [2:0]      tap_bit [3];
  logic [2:0]      tap_boundary;
  logic [1:0]      shift_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clock_code   <= 6'd32;
      for (int j = 0; j < 3; j++) tap_bit[j] <= '0;
      tap_boundary <= '0;
      shift_q      <= '0;
    end else begin
      clock_code   <= code_wrapped[5:0];
      for (int j = 0; j < 3; j++) tap_bit[j] <= tap_bit_next[j];
      tap_boundary <= tap_boundary_next;
      shift_q      <= bit_shift;
    end
  end

  // ALIGNED NEIGHBOUR BITS
  // Bit x of an aligned window is neighbour bit 32 + x + offset + shift of the history.
  logic [39:0] aligned [2];
  logic [7:0]  err_q;
  logic [6:0]  shift_a, shift_b;
  logic [39:0] shifted_a, shifted_b;

  assign shift_a   = 7'd32 + 7'($signed(offset_a)) + 7'($signed(shift_q));
  assign shift_b   = 7'd32 + 7'($signed(offset_b)) + 7'($signed(shift_q));
  assign shifted_a = 40'(history_a >> shift_a);
  assign shifted_b = 40'(history_b >> shift_b);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      aligned[0] <= '0;
      aligned[1] <= '0;
      err_q      <= '0;
    end else begin
      aligned[0] <= shifted_a;
      aligned[1] <= shifted_b;
      err_q      <= err_sample;
    end
  end

  // GRADIENT SIGNS
  // The crosstalk has no DC, so each line's three codes are held to a zero sum. Taps 0 and 2 move along the
  // directions s0 - s1 and s2 - s1 of that constraint, and tap 1 follows as -(tap 0 + tap 2).
  logic signed [1:0] sample_sign [2][3];  // +1 one, -1 zero, 0 on a bit boundary
  logic signed [2:0] direction;
  logic [4:0]        word_sum [4];        // line n, tap 0 in 2n and tap 2 in 2n + 1
  logic [5:0]        late, early;
  logic              bit_late, bit_early;

  always_comb begin
    for (int d = 0; d < 4; d++) word_sum[d] = '0;
    for (int n = 0; n < 2; n++)
      for (int j = 0; j < 3; j++) sample_sign[n][j] = '0;
    direction = '0;
    late      = '0;
    early     = '0;
    bit_late  = 1'b0;
    bit_early = 1'b0;
    for (int i = 0; i < 8; i++) begin
      for (int n = 0; n < 2; n++) begin
        for (int j = 0; j < 3; j++) begin
          late      = 6'(8*(i/2) + 6 + (i%2)) + 6'($signed(tap_bit[j]));
          early     = late - {5'd0, tap_boundary[j]};
          bit_late  = aligned[n][late];
          bit_early = aligned[n][early];
          sample_sign[n][j] = (bit_late != bit_early) ? 2'sd0 : bit_late ? 2'sd1 : -2'sd1;
        end
        for (int k = 0; k < 2; k++) begin
          direction = 3'(sample_sign[n][2*k]) - 3'(sample_sign[n][1]);
          if (direction != 3'sd0) begin
            if (err_q[i] == (direction > 3'sd0)) word_sum[2*n + k] = word_sum[2*n + k] + 5'd1;
            else                                 word_sum[2*n + k] = word_sum[2*n + k] - 5'd1;
          end
        end
      end
    end
  end

  logic [4:0]      word_sum_q [4];
  logic            valid_q, valid_qq;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int d = 0; d < 4; d++) word_sum_q[d] <= '0;
      valid_q    <= 1'b0;
      valid_qq   <= 1'b0;
    end else begin
      for (int d = 0; d < 4; d++) word_sum_q[d] <= word_sum[d];
      valid_q    <= active && enable && phase == UPDATE;
      valid_qq   <= valid_q && active && enable;
    end
  end

  // CODES
  logic [5:0]           code [6];
  logic [9:0]           sum [4];
  logic [5:0]           code_next [6];
  logic [9:0]           sum_next [4];
  logic                 at_limit;
  logic [5:0]           adapting;

  assign adapting = {{3{!hold[1]}}, {3{!hold[0]}}};

  // Tap 1's code, -(tap 0 + tap 2) held within the code range
  function automatic logic [5:0] balance(input logic [5:0] front, input logic [5:0] back);
    logic signed [6:0] total;
    total = -(7'($signed(front)) + 7'($signed(back)));
    if (total > 7'(CODE_MAX))      return CODE_MAX;
    else if (total < 7'(CODE_MIN)) return CODE_MIN;
    else                           return 6'(total);
  endfunction

  always_comb begin
    at_limit  = 1'b0;
    for (int t = 0; t < 6; t++) code_next[t] = code[t];
    for (int n = 0; n < 2; n++) begin
      for (int k = 0; k < 2; k++) begin
        sum_next[2*n + k] = sum[2*n + k];
        if (adapting[3*n]) begin
          sum_next[2*n + k] = sum[2*n + k] + 10'($signed(word_sum_q[2*n + k]));
          if ($signed(sum_next[2*n + k]) >= $signed({2'b00, decimation_total})) begin
            sum_next[2*n + k] = '0;
            if ($signed(code[3*n + 2*k]) > CODE_MIN) code_next[3*n + 2*k] = code[3*n + 2*k] - 6'd1;
          end else if ($signed(sum_next[2*n + k]) <= -$signed({2'b00, decimation_total})) begin
            sum_next[2*n + k] = '0;
            if ($signed(code[3*n + 2*k]) < CODE_MAX) code_next[3*n + 2*k] = code[3*n + 2*k] + 6'd1;
          end
        end
      end
      if (adapting[3*n]) code_next[3*n + 1] = balance(code_next[3*n], code_next[3*n + 2]);
    end
    for (int t = 0; t < 6; t++)
      if (adapting[t] && ($signed(code[t]) == CODE_MAX || $signed(code[t]) == CODE_MIN)) at_limit = 1'b1;
  end

  // RUNNING MEAN
  // Each tap's code is averaged over the update words of the final rounds and kept as the nearest code plus a
  // remainder (-count <= 2 * remainder < count). The code dithers by an LSB or two, so it is this mean, not the
  // code where the dither happens to stop, that ADAPT ends on.
  localparam logic [23:0] COUNT_MAX = 24'hffffff;

  logic [5:0]         mean [6];
  logic signed [25:0] remainder [6];
  logic [23:0]        mean_count;
  logic [5:0]         mean_next [6];
  logic signed [25:0] remainder_next [6];
  logic signed [25:0] code_wide, mean_wide, count_next;
  logic               averaging;

  always_comb begin
    averaging  = round_count >= average_start && mean_count != COUNT_MAX;
    count_next = $signed({2'b00, mean_count + 24'd1});
    code_wide  = '0;
    mean_wide  = '0;
    for (int t = 0; t < 6; t++) begin
      code_wide         = 26'($signed(code[t]));
      mean_wide         = 26'($signed(mean[t]));
      remainder_next[t] = remainder[t] + code_wide - mean_wide;
      mean_next[t]      = mean[t];
      if (remainder_next[t] <<< 1 >= count_next) begin
        mean_next[t]      = mean[t] + 6'd1;
        remainder_next[t] = remainder_next[t] - count_next;
      end else if (remainder_next[t] <<< 1 < -count_next) begin
        mean_next[t]      = mean[t] - 6'd1;
        remainder_next[t] = remainder_next[t] + count_next;
      end
    end
  end

  // Tap 1 ends on the balance of the other two means, so each line's codes still add to zero after rounding.
  logic [5:0] mean_code [6];

  always_comb begin
    for (int t = 0; t < 6; t++) mean_code[t] = mean[t];
    for (int n = 0; n < 2; n++)
      if (adapting[3*n]) mean_code[3*n + 1] = balance(mean[3*n], mean[3*n + 2]);
  end

  // SEQUENCE
  logic last_word, last_phase, last_round, limit_reached;

  always_comb begin
    last_word     = word_count + 16'd1 >= dwell_total;
    last_phase    = {1'b0, phase_index} + 4'd1 >= phase_total;
    last_round    = round_count + 16'd1 >= round_total;
    limit_reached = limit_count + 24'd1 >= range_limit;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      phase_index  <= '0;
      round_count  <= '0;
      word_count   <= '0;
      settle_count <= '0;
      limit_count  <= '0;
      range_hit    <= 1'b0;
      mean_count   <= '0;
      for (int d = 0; d < 4; d++) sum[d] <= '0;
      for (int t = 0; t < 6; t++) begin
        code[t]      <= '0;
        mean[t]      <= '0;
        remainder[t] <= '0;
      end
    end else if (clear) begin
      phase        <= IDLE;
      range_hit    <= 1'b0;
      mean_count   <= '0;
      for (int d = 0; d < 4; d++) sum[d] <= '0;
      for (int t = 0; t < 6; t++) begin
        code[t]      <= '0;
        mean[t]      <= '0;
        remainder[t] <= '0;
      end
    end else if (!active) begin
      phase <= IDLE;
    end else begin
      case (phase)
        IDLE: begin
          phase_index  <= '0;
          round_count  <= '0;
          word_count   <= '0;
          settle_count <= '0;
          limit_count  <= '0;
          range_hit    <= 1'b0;
          mean_count   <= '0;
          for (int d = 0; d < 4; d++) sum[d] <= '0;
          for (int t = 0; t < 6; t++) begin
            mean[t]      <= code[t];
            remainder[t] <= '0;
          end
          phase <= SETTLE;
        end

        SETTLE: begin
          settle_count <= settle_count + 8'd1;
          word_count   <= '0;
          if (settle_count >= settle) phase <= UPDATE;
        end

        UPDATE: begin
          word_count <= word_count + 16'd1;
          if (last_word) begin
            settle_count <= '0;
            phase        <= SETTLE;
            if (last_phase) begin
              phase_index <= '0;
              round_count <= round_count + 16'd1;
              if (last_round) phase <= FINISHED;
            end else begin
              phase_index <= phase_index + 3'd1;
            end
          end
        end

        default: ;
      endcase

      // Updates trail the word count by the two pipeline stages
      if (valid_qq && phase != FINISHED) begin
        for (int d = 0; d < 4; d++) sum[d] <= sum_next[d];
        for (int t = 0; t < 6; t++) begin
          code[t] <= code_next[t];
          if (averaging) begin
            mean[t]      <= mean_next[t];
            remainder[t] <= remainder_next[t];
          end else begin
            mean[t]      <= code_next[t];
          end
        end
        if (averaging) mean_count <= mean_count + 24'd1;
        limit_count <= at_limit ? limit_count + 24'd1 : 24'd0;
        if (at_limit && limit_reached) begin
          range_hit <= 1'b1;
          phase     <= FINISHED;
        end
      end

      if ((phase == UPDATE && last_word && last_phase && last_round)
          || (valid_qq && phase != FINISHED && at_limit && limit_reached))
        for (int t = 0; t < 6; t++) code[t] <= mean_code[t];

      // A lost grant settles again at the same phase
      if (!enable && (phase == SETTLE || phase == UPDATE)) begin
        settle_count <= '0;
        phase        <= SETTLE;
      end
    end
  end

  always_comb
    for (int t = 0; t < 6; t++) codes[6*t +: 6] = code[t];
  assign done  = phase == FINISHED;

endmodule
