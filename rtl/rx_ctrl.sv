// Receive controller of the slice: word capture, checks, training and registers.
module rx_ctrl (
    input  logic        clk,
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic [7:0]  rx_data,
    input  logic [1:0]  rx_err,
    input  logic [7:0]  nbr_a_data,
    input  logic [7:0]  nbr_b_data,
    input  logic        grant,
    input  logic [7:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,
    output logic [35:0] tap_code,
    output logic [23:0] trim_code,
    output logic [15:0] level_code,
    output logic [5:0]  clock_delay,
    output logic [1:0]  tx_pattern,
    output logic [1:0]  nbr_a_pattern,
    output logic [1:0]  nbr_b_pattern,
    output logic [2:0]  state,
    output logic [7:0]  flags,
    output logic [31:0] rx_word
);

  localparam logic [2:0] CAL     = 3'd1;
  localparam logic [2:0] SCAN    = 3'd2;
  localparam logic [2:0] ALIGN   = 3'd3;
  localparam logic [2:0] ADAPT   = 3'd4;
  localparam logic [2:0] RESCAN  = 3'd5;
  localparam logic [2:0] MISSION = 3'd6;

  // WORDS
  logic [31:0] data_word, nbr_a_word, nbr_b_word;
  logic [7:0]  err_word;
  logic        word_clock_alive;

  rx_edge edge_stage (
      .clk             (clk),
      .clk2g           (clk2g),
      .rst_n           (rst_n),
      .rx_data         (rx_data),
      .rx_err          (rx_err),
      .nbr_a_data      (nbr_a_data),
      .nbr_b_data      (nbr_b_data),
      .data_word       (data_word),
      .err_word        (err_word),
      .nbr_a_word      (nbr_a_word),
      .nbr_b_word      (nbr_b_word),
      .word_clock_alive(word_clock_alive)
  );

  // HISTORY
  logic [31:0] data_prev;
  logic [63:0] nbr_a_prev, nbr_b_prev;
  logic [7:0]  err_prev;
  logic [95:0] history_a, history_b;
  logic [4:0]  slip;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data_prev  <= '0;
      nbr_a_prev <= '0;
      nbr_b_prev <= '0;
      err_prev   <= '0;
      rx_word    <= '0;
    end else begin
      data_prev  <= data_word;
      nbr_a_prev <= {nbr_a_word, nbr_a_prev[63:32]};
      nbr_b_prev <= {nbr_b_word, nbr_b_prev[63:32]};
      err_prev   <= err_word;
      rx_word    <= 32'({data_word, data_prev} >> slip);
    end
  end

  assign history_a = {nbr_a_word, nbr_a_prev};
  assign history_b = {nbr_b_word, nbr_b_prev};

  // PRBS CHECK
  logic [5:0] prbs_fails;

  prbs7_check prbs_check (
      .clk  (clk),
      .rst_n(rst_n),
      .word (data_word),
      .fails(prbs_fails)
  );

  // REGISTERS
  logic         run, ovr_tap, ovr_trim, ovr_level, ovr_clock, ovr_align;
  logic [17:0]  flag_bits, flag_set;
  logic [35:0]  tap_override;
  logic [23:0]  trim_override;
  logic [15:0]  levels, margin_words;
  logic         level_write;
  logic [5:0]   scan_code, data_phase_reg;
  logic         scan_write, commit;
  logic [4:0]   quarter;
  logic [15:0]  scan_words, cal_words, rounds, dwell, average;
  logic [7:0]   settle, decimation;
  logic [3:0]   phases;
  logic [1:0]   step;
  logic [23:0]  range_limit;
  logic [11:0]  align_words;
  logic [2:0]   align_position;
  logic [9:0]   offset_override, offsets;
  logic [143:0] timeouts;
  logic [63:0]  align_peaks;
  logic         scan_ready, point_done, restarted, train_start;
  logic         err_count_enable, err_count_clear;
  logic [2:0]   margin_even, margin_odd, ones_even, ones_odd;
  logic [2:0]   zero_margin_even, zero_margin_odd, zeros_even, zeros_odd;
  logic         margin_counting;

  rx_regs registers (
      .clk             (clk),
      .rst_n           (rst_n),
      .reg_addr        (reg_addr),
      .reg_wdata       (reg_wdata),
      .reg_we          (reg_we),
      .reg_rdata       (reg_rdata),
      .state           (state),
      .grant           (grant),
      .scan_ready      (scan_ready),
      .point_done      (point_done),
      .restarted       (restarted),
      .flags_clear     (train_start),
      .flag_set        (flag_set),
      .prbs_fails      (prbs_fails),
      .err_count_enable(err_count_enable),
      .err_count_clear (err_count_clear),
      .margin_enable   (margin_counting),
      .margin_even     (margin_even),
      .margin_odd      (margin_odd),
      .ones_even       (ones_even),
      .ones_odd        (ones_odd),
      .zero_margin_even(zero_margin_even),
      .zero_margin_odd (zero_margin_odd),
      .zeros_even      (zeros_even),
      .zeros_odd       (zeros_odd),
      .tap_code        (tap_code),
      .trim_code       (trim_code),
      .level_code      (level_code),
      .clock_delay     (clock_delay),
      .offsets         (offsets),
      .align_peaks     (align_peaks),
      .run             (run),
      .ovr_tap         (ovr_tap),
      .ovr_trim        (ovr_trim),
      .ovr_level       (ovr_level),
      .ovr_clock       (ovr_clock),
      .ovr_align       (ovr_align),
      .flags           (flag_bits),
      .tap_override    (tap_override),
      .trim_override   (trim_override),
      .levels          (levels),
      .level_write     (level_write),
      .margin_words    (margin_words),
      .scan_code       (scan_code),
      .scan_write      (scan_write),
      .data_phase      (data_phase_reg),
      .quarter         (quarter),
      .commit          (commit),
      .scan_words      (scan_words),
      .settle          (settle),
      .cal_words       (cal_words),
      .phases          (phases),
      .step            (step),
      .decimation      (decimation),
      .rounds          (rounds),
      .dwell           (dwell),
      .average         (average),
      .range_limit     (range_limit),
      .align_words     (align_words),
      .align_position  (align_position),
      .offset_override (offset_override),
      .slip            (slip),
      .timeouts        (timeouts)
  );

  // The upper flag bits are read through FLAGS only.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [9:0] register_only_flags;
  /* verilator lint_on UNUSEDSIGNAL */

  assign {register_only_flags, flags} = flag_bits;

  // SEQUENCER
  logic [5:0] data_phase;
  logic       scan_used;
  logic [5:0] timeout_set;
  logic       cal_finish, align_finish, adapt_finish;
  logic       cal_done, align_done, adapt_done;
  logic [1:0] nbr_pattern;

  rx_seq sequencer (
      .clk             (clk),
      .rst_n           (rst_n),
      .run             (run),
      .grant           (grant),
      .word_clock_alive(word_clock_alive),
      .scan_write      (scan_write),
      .commit          (commit),
      .data_phase_reg  (data_phase_reg),
      .quarter         (quarter),
      .settle          (settle),
      .scan_words      (scan_words),
      .timeouts        (timeouts),
      .cal_done        (cal_done),
      .align_done      (align_done),
      .adapt_done      (adapt_done),
      .state           (state),
      .train_start     (train_start),
      .data_phase      (data_phase),
      .scan_used       (scan_used),
      .scan_ready      (scan_ready),
      .point_done      (point_done),
      .restarted       (restarted),
      .err_count_enable(err_count_enable),
      .err_count_clear (err_count_clear),
      .timeout_set     (timeout_set),
      .cal_finish      (cal_finish),
      .align_finish    (align_finish),
      .adapt_finish    (adapt_finish),
      .tx_pattern      (tx_pattern),
      .nbr_pattern     (nbr_pattern)
  );

  assign nbr_a_pattern = nbr_pattern;
  assign nbr_b_pattern = nbr_pattern;

  // CALIBRATION
  logic [23:0] cal_trims;
  logic [3:0]  cal_fail;

  rx_cal calibration (
      .clk      (clk),
      .rst_n    (rst_n),
      .active   (state == CAL),
      .settle   (settle),
      .words    (cal_words),
      .data_word(data_word),
      .err_word (err_word),
      .trims    (cal_trims),
      .fail     (cal_fail),
      .done     (cal_done)
  );

  // NEIGHBOUR ALIGNMENT
  // The correlation is taken a quarter UI after the data phase by default, near the crosstalk peak, where
  // the transition closest in time dominates whether the crosstalk leads the victim's edges or not.
  logic [1:0]         align_fail, align_each_done;
  logic               granted;
  logic [4:0]         quarter_total;
  logic signed [10:0] align_raw;
  logic signed [10:0] align_wrapped;
  logic [1:0]         align_shift;
  logic [5:0]         align_code;

  assign granted       = grant;
  assign quarter_total = (quarter == 5'd0) ? 5'd1 : (quarter > 5'd16) ? 5'd16 : quarter;

  always_comb begin
    align_raw     = $signed({5'd0, data_phase})
                  + 11'($signed(align_position)) * $signed({6'd0, quarter_total});
    align_wrapped = align_raw;
    align_shift   = 2'b00;
    if (align_raw > 11'sd63) begin
      align_wrapped = align_raw - $signed({4'd0, quarter_total, 2'b00});
      align_shift   = 2'b11;
    end else if (align_raw < 11'sd0) begin
      align_wrapped = align_raw + $signed({4'd0, quarter_total, 2'b00});
      align_shift   = 2'b01;
    end
    if (align_wrapped > 11'sd63) align_wrapped = 11'sd63;
    if (align_wrapped < 11'sd0) align_wrapped = 11'sd0;
  end

  assign align_code = align_wrapped[5:0];

  rx_align align_a (
      .clk            (clk),
      .rst_n          (rst_n),
      .active         (state == ALIGN),
      .enable         (granted),
      .use_override   (ovr_align),
      .offset_override(offset_override[4:0]),
      .settle         (settle),
      .words          (align_words),
      .bit_shift      (align_shift),
      .err_sample     (err_prev),
      .history        (history_a),
      .offset         (offsets[4:0]),
      .best           (align_peaks[15:0]),
      .second         (align_peaks[31:16]),
      .fail           (align_fail[0]),
      .done           (align_each_done[0])
  );

  rx_align align_b (
      .clk            (clk),
      .rst_n          (rst_n),
      .active         (state == ALIGN),
      .enable         (granted),
      .use_override   (ovr_align),
      .offset_override(offset_override[9:5]),
      .settle         (settle),
      .words          (align_words),
      .bit_shift      (align_shift),
      .err_sample     (err_prev),
      .history        (history_b),
      .offset         (offsets[9:5]),
      .best           (align_peaks[47:32]),
      .second         (align_peaks[63:48]),
      .fail           (align_fail[1]),
      .done           (align_each_done[1])
  );

  assign align_done = &align_each_done;

  // ADAPTATION
  logic [35:0] lms_codes;
  logic [5:0]  lms_clock;
  logic        range_hit;

  rx_lms adaptation (
      .clk        (clk),
      .rst_n      (rst_n),
      .clear      (train_start),
      .active     (state == ADAPT),
      .enable     (granted),
      .data_phase (data_phase),
      .quarter    (quarter),
      .phases     (phases),
      .step       (step),
      .decimation (decimation),
      .rounds     (rounds),
      .dwell      (dwell),
      .average    (average),
      .settle     (settle),
      .range_limit(range_limit),
      .offset_a   (offsets[4:0]),
      .offset_b   (offsets[9:5]),
      .hold       (align_fail),
      .err_sample (err_prev),
      .history_a  (history_a),
      .history_b  (history_b),
      .codes      (lms_codes),
      .clock_code (lms_clock),
      .range_hit  (range_hit),
      .done       (adapt_done)
  );

  // FLAG EVENTS
  // The ADAPT time-out and the range hit both raise lms_timeout.
  logic range_end;

  assign range_end       = adapt_finish && range_hit;
  assign flag_set[3:0]   = cal_finish ? cal_fail : 4'd0;
  assign flag_set[4]     = range_end || timeout_set[4];
  assign flag_set[5]     = range_end;
  assign flag_set[6]     = align_finish && (|align_fail);
  assign flag_set[7]     = (|timeout_set) || range_end;
  assign flag_set[11:8]  = timeout_set[3:0];
  assign flag_set[12]    = range_end || timeout_set[4];
  assign flag_set[13]    = timeout_set[5];
  assign flag_set[15:14] = 2'd0;
  assign flag_set[17:16] = align_finish ? align_fail : 2'd0;

  // MARGIN EVENTS
  logic level_flip;

  rx_margin margins (
      .clk             (clk),
      .rst_n           (rst_n),
      .active          (state == MISSION),
      .restart         (level_write),
      .window          (margin_words),
      .settle          (settle),
      .negative_even   (level_code[7]),
      .negative_odd    (level_code[15]),
      .data_word       (data_word),
      .err_word        (err_word),
      .flip            (level_flip),
      .counting        (margin_counting),
      .margin_even     (margin_even),
      .margin_odd      (margin_odd),
      .ones_even       (ones_even),
      .ones_odd        (ones_odd),
      .zero_margin_even(zero_margin_even),
      .zero_margin_odd (zero_margin_odd),
      .zeros_even      (zeros_even),
      .zeros_odd       (zeros_odd)
  );

  // OUTPUT CODES
  logic [35:0] loop_taps;

  always_comb begin
    for (int t = 0; t < 6; t++) begin
      loop_taps[6*t +: 6] = lms_codes[6*t + 5] ? {1'b1, 5'(-lms_codes[6*t +: 5])}
                                               : {1'b0, lms_codes[6*t +: 5]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tap_code    <= '0;
      trim_code   <= '0;
      level_code  <= '0;
      clock_delay <= 6'd32;
    end else begin
      if (ovr_tap)                                        tap_code <= tap_override;
      else if (state == ADAPT || state == RESCAN || state == MISSION) tap_code <= loop_taps;
      else                                                tap_code <= '0;

      trim_code <= ovr_trim ? trim_override : cal_trims;

      if (ovr_level)             level_code <= levels;
      else if (state == MISSION) level_code <= levels ^ {level_flip, 7'd0, level_flip, 7'd0};
      else                       level_code <= '0;

      if (ovr_clock)                                             clock_delay <= scan_code;
      else if ((state == SCAN || state == RESCAN) && scan_used)  clock_delay <= scan_code;
      else if (state == ADAPT)                                   clock_delay <= lms_clock;
      else if (state == ALIGN)                                   clock_delay <= align_code;
      else                                                       clock_delay <= data_phase;
    end
  end

endmodule
