// Training sequencer with per-state time-outs and the eye-scan points.
module rx_seq (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         run,
    input  logic         grant,
    input  logic         word_clock_alive,
    input  logic         scan_write,
    input  logic         commit,
    input  logic [5:0]   data_phase_reg,
    input  logic [4:0]   quarter,
    input  logic [7:0]   settle,
    input  logic [15:0]  scan_words,
    input  logic [143:0] timeouts,       // RESET, CAL, SCAN, ALIGN, ADAPT, RESCAN, 24 bits each
    input  logic         cal_done,
    input  logic         align_done,
    input  logic         adapt_done,
    output logic [2:0]   state,
    output logic         train_start,
    output logic [5:0]   data_phase,
    output logic         scan_used,
    output logic         scan_ready,
    output logic         point_done,
    output logic         restarted,
    output logic         err_count_enable,
    output logic         err_count_clear,
    output logic [5:0]   timeout_set,
    output logic         cal_finish,
    output logic         align_finish,
    output logic         adapt_finish,
    output logic [1:0]   tx_pattern,
    output logic [1:0]   nbr_pattern
);

  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] CAL     = 3'd1;
  localparam logic [2:0] SCAN    = 3'd2;
  localparam logic [2:0] ALIGN   = 3'd3;
  localparam logic [2:0] ADAPT   = 3'd4;
  localparam logic [2:0] RESCAN  = 3'd5;
  localparam logic [2:0] MISSION = 3'd6;

  localparam logic [1:0] PATTERN_MISSION = 2'd0;
  localparam logic [1:0] PATTERN_PRBS    = 2'd1;
  localparam logic [1:0] PATTERN_MID     = 2'd2;
  localparam logic [1:0] PATTERN_QUIET   = 2'd3;

  // TIME-OUT
  logic [23:0] timer;
  logic [23:0] limit;
  logic        timed_out;
  logic [6:0]  alive_count;
  logic        clock_ready;

  assign clock_ready = alive_count[6];

  always_comb begin
    limit = 24'hffffff;
    if (state <= RESCAN) limit = timeouts[24*state +: 24];
    timed_out = state != MISSION && timer >= limit && (state != RESET || run);
  end

  // COMMIT DISTANCE
  // Phases one UI apart sample the same point of the eye.
  logic signed [7:0] phase_move;
  logic [4:0]        quarter_total;
  logic              moved;

  always_comb begin
    quarter_total = (quarter == 5'd0) ? 5'd1 : (quarter > 5'd16) ? 5'd16 : quarter;
    phase_move    = $signed({2'b00, data_phase_reg}) - $signed({2'b00, data_phase});
    if (phase_move > $signed({2'b00, quarter_total, 1'b0}))
      phase_move = phase_move - $signed({1'b0, quarter_total, 2'b00});
    else if (phase_move < -$signed({2'b00, quarter_total, 1'b0}))
      phase_move = phase_move + $signed({1'b0, quarter_total, 2'b00});
    moved = phase_move > 8'sd1 || phase_move < -8'sd1;
  end

  // STATE
  logic [2:0] state_next;
  logic       scanning;

  assign scanning = state == SCAN || state == RESCAN;

  always_comb begin
    state_next = state;
    case (state)
      RESET:   if (run && clock_ready) state_next = CAL;
      CAL:     if (cal_done || timed_out) state_next = SCAN;
      SCAN:    if (commit || timed_out) state_next = ALIGN;
      ALIGN:   if (align_done || timed_out) state_next = ADAPT;
      ADAPT:   if (adapt_done || timed_out) state_next = RESCAN;
      RESCAN:  if (commit && moved && !restarted) state_next = ALIGN;
               else if (commit || timed_out) state_next = MISSION;
      default: ;
    endcase
    if (!run) state_next = RESET;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= RESET;
      timer        <= '0;
      alive_count  <= '0;
      data_phase   <= 6'd32;
      restarted    <= 1'b0;
      train_start  <= 1'b0;
      timeout_set  <= '0;
      cal_finish   <= 1'b0;
      align_finish <= 1'b0;
      adapt_finish <= 1'b0;
    end else begin
      state        <= state_next;
      train_start  <= state == RESET && state_next == CAL;
      cal_finish   <= state == CAL && state_next != CAL;
      align_finish <= state == ALIGN && state_next != ALIGN;
      adapt_finish <= state == ADAPT && state_next != ADAPT;
      timeout_set  <= '0;
      if (timed_out && state_next != state) timeout_set[state] <= 1'b1;

      if (state_next != state || (state == RESET && !run)) timer <= '0;
      else if (timer != 24'hffffff) timer <= timer + 24'd1;

      if (!word_clock_alive)  alive_count <= '0;
      else if (!clock_ready)    alive_count <= alive_count + 7'd1;

      if (state == RESET && state_next == CAL) begin
        data_phase <= data_phase_reg;
        restarted  <= 1'b0;
      end
      if (scanning && commit) data_phase <= data_phase_reg;
      if (state == RESCAN && state_next == ALIGN) restarted <= 1'b1;
    end
  end

  // SCAN POINTS
  typedef enum logic [1:0] {POINT_IDLE, POINT_SETTLE, POINT_COUNT, POINT_DONE} point_t;

  point_t      point;
  logic [7:0]  settle_count;
  logic [15:0] word_count;
  logic [15:0] word_total;

  assign word_total = (scan_words == 16'd0) ? 16'd1 : scan_words;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      point           <= POINT_IDLE;
      settle_count    <= '0;
      word_count      <= '0;
      scan_used       <= 1'b0;
      err_count_clear <= 1'b0;
    end else begin
      err_count_clear <= 1'b0;
      if (!scanning || state_next != state) begin
        point     <= POINT_IDLE;
        scan_used <= 1'b0;
      end else if (scan_write) begin
        point        <= POINT_SETTLE;
        settle_count <= '0;
        scan_used    <= 1'b1;
      end else if (!grant && point != POINT_IDLE && point != POINT_DONE) begin
        point        <= POINT_SETTLE;
        settle_count <= '0;
      end else begin
        case (point)
          POINT_SETTLE: begin
            settle_count <= settle_count + 8'd1;
            word_count   <= '0;
            if (settle_count >= settle) begin
              point           <= POINT_COUNT;
              err_count_clear <= 1'b1;
            end
          end
          POINT_COUNT: begin
            word_count <= word_count + 16'd1;
            if (word_count + 16'd1 >= word_total) point <= POINT_DONE;
          end
          default: ;
        endcase
      end
    end
  end

  // SCAN STATUS
  assign err_count_enable = !scanning || point == POINT_COUNT;
  assign scan_ready       = scanning && grant;
  assign point_done       = scanning && point == POINT_DONE;

  // PATTERNS
  always_comb begin
    case (state)
      CAL:     begin tx_pattern = PATTERN_MID;     nbr_pattern = PATTERN_MID;     end
      SCAN:    begin tx_pattern = PATTERN_PRBS;    nbr_pattern = PATTERN_QUIET;   end
      ALIGN:   begin tx_pattern = PATTERN_MID;     nbr_pattern = PATTERN_PRBS;    end
      ADAPT:   begin tx_pattern = PATTERN_MID;     nbr_pattern = PATTERN_PRBS;    end
      RESCAN:  begin tx_pattern = PATTERN_PRBS;    nbr_pattern = PATTERN_PRBS;    end
      MISSION: begin tx_pattern = PATTERN_MISSION; nbr_pattern = PATTERN_MISSION; end
      default: begin tx_pattern = PATTERN_QUIET;   nbr_pattern = PATTERN_QUIET;   end
    endcase
  end

endmodule
