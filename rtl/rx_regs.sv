// Register block of the receive controller.
module rx_regs (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [7:0]   reg_addr,
    input  logic [31:0]  reg_wdata,
    input  logic         reg_we,
    output logic [31:0]  reg_rdata,

    // STATUS AND EVENTS
    input  logic [2:0]   state,
    input  logic         grant,
    input  logic         scan_ready,
    input  logic         point_done,
    input  logic         restarted,
    input  logic         flags_clear,
    input  logic [17:0]  flag_set,
    input  logic [5:0]   prbs_fails,
    input  logic         err_count_enable,
    input  logic         err_count_clear,
    input  logic         margin_enable,
    input  logic [2:0]   margin_even,
    input  logic [2:0]   margin_odd,
    input  logic [2:0]   ones_even,
    input  logic [2:0]   ones_odd,
    input  logic [2:0]   zero_margin_even,
    input  logic [2:0]   zero_margin_odd,
    input  logic [2:0]   zeros_even,
    input  logic [2:0]   zeros_odd,

    // CODES IN USE
    input  logic [35:0]  tap_code,
    input  logic [23:0]  trim_code,
    input  logic [15:0]  level_code,
    input  logic [5:0]   clock_delay,
    input  logic [9:0]   offsets,
    input  logic [63:0]  align_peaks,

    // SETTINGS
    output logic         run,
    output logic         ovr_tap,
    output logic         ovr_trim,
    output logic         ovr_level,
    output logic         ovr_clock,
    output logic         ovr_align,
    output logic [17:0]  flags,
    output logic [35:0]  tap_override,
    output logic [23:0]  trim_override,
    output logic [15:0]  levels,
    output logic         level_write,
    output logic [15:0]  margin_words,
    output logic [5:0]   scan_code,
    output logic         scan_write,
    output logic [5:0]   data_phase,
    output logic [4:0]   quarter,
    output logic         commit,
    output logic [15:0]  scan_words,
    output logic [7:0]   settle,
    output logic [15:0]  cal_words,
    output logic [3:0]   phases,
    output logic [1:0]   step,
    output logic [7:0]   decimation,
    output logic [15:0]  rounds,
    output logic [15:0]  dwell,
    output logic [15:0]  average,
    output logic [23:0]  range_limit,
    output logic [11:0]  align_words,
    output logic [2:0]   align_position,
    output logic [9:0]   offset_override,
    output logic [4:0]   slip,
    output logic [143:0] timeouts
);

  // ADDRESSES
  localparam logic [7:0] CTRL             = 8'h00;
  localparam logic [7:0] STATUS           = 8'h04;
  localparam logic [7:0] FLAGS            = 8'h08;
  localparam logic [7:0] TAPS_A           = 8'h0c;
  localparam logic [7:0] TAPS_B           = 8'h10;
  localparam logic [7:0] TRIMS            = 8'h14;
  localparam logic [7:0] LEVELS           = 8'h18;
  localparam logic [7:0] CLOCK_DELAY      = 8'h1c;
  localparam logic [7:0] DATA_PHASE       = 8'h20;
  localparam logic [7:0] COMMIT           = 8'h24;
  localparam logic [7:0] ERR_COUNT        = 8'h28;
  localparam logic [7:0] SCAN_CFG         = 8'h2c;
  localparam logic [7:0] CAL_CFG          = 8'h30;
  localparam logic [7:0] ADAPT_CFG        = 8'h34;
  localparam logic [7:0] ADAPT_DWELL      = 8'h38;
  localparam logic [7:0] RANGE_LIMIT      = 8'h3c;
  localparam logic [7:0] ALIGN_CFG        = 8'h40;
  localparam logic [7:0] NBR_OFFSET       = 8'h44;
  localparam logic [7:0] ALIGN_A          = 8'h48;
  localparam logic [7:0] ALIGN_B          = 8'h4c;
  localparam logic [7:0] MARGIN_EVEN      = 8'h50;
  localparam logic [7:0] MARGIN_ODD       = 8'h54;
  localparam logic [7:0] ONES_EVEN        = 8'h58;
  localparam logic [7:0] ONES_ODD         = 8'h5c;
  localparam logic [7:0] SLIP             = 8'h60;
  localparam logic [7:0] TIMEOUT_FIRST    = 8'h64;
  localparam logic [7:0] TIMEOUT_LAST     = 8'h78;
  localparam logic [7:0] MARGIN_CFG       = 8'h7c;
  localparam logic [7:0] ZERO_MARGIN_EVEN = 8'h80;
  localparam logic [7:0] ZERO_MARGIN_ODD  = 8'h84;
  localparam logic [7:0] ZEROS_EVEN       = 8'h88;
  localparam logic [7:0] ZEROS_ODD        = 8'h8c;

  logic [5:0]  control;
  logic [31:0] err_count;
  logic [31:0] margin [8];
  logic        margin_write;
  logic        timeout_address;
  logic [2:0]  timeout_slot;

  assign {ovr_align, ovr_clock, ovr_level, ovr_trim, ovr_tap, run} = control;
  assign timeout_address = reg_addr >= TIMEOUT_FIRST && reg_addr <= TIMEOUT_LAST && reg_addr[1:0] == 2'd0;
  assign timeout_slot    = 3'((reg_addr - TIMEOUT_FIRST) >> 2);
  assign margin_write    = reg_we && reg_addr[1:0] == 2'd0 && ((reg_addr >= MARGIN_EVEN && reg_addr <= ONES_ODD)
                                                              || (reg_addr >= ZERO_MARGIN_EVEN && reg_addr <= ZEROS_ODD));
  assign level_write     = reg_we && reg_addr == LEVELS;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control         <= '0;
      tap_override    <= '0;
      trim_override   <= '0;
      levels          <= '0;
      margin_words    <= 16'd256;
      scan_code       <= 6'd32;
      data_phase      <= 6'd32;
      quarter         <= 5'd12;
      scan_words      <= 16'd128;
      settle          <= 8'd8;
      cal_words       <= 16'd64;
      phases          <= 4'd4;
      step            <= 2'd1;
      decimation      <= 8'd32;
      rounds          <= 16'd64;
      dwell           <= 16'd64;
      average         <= 16'd32;
      range_limit     <= 24'h001000;
      align_words     <= 12'h400;
      align_position  <= 3'd1;
      offset_override <= '0;
      slip            <= '0;
      timeouts        <= {24'h400000, 24'h400000, 24'h040000, 24'h400000, 24'h100000, 24'h001000};
      scan_write      <= 1'b0;
      commit          <= 1'b0;
    end else begin
      scan_write <= 1'b0;
      commit     <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          CTRL:        control <= reg_wdata[5:0];
          TAPS_A:      tap_override[17:0] <= reg_wdata[17:0];
          TAPS_B:      tap_override[35:18] <= reg_wdata[17:0];
          TRIMS:       trim_override <= reg_wdata[23:0];
          LEVELS:      levels <= reg_wdata[15:0];
          CLOCK_DELAY: begin
            scan_code  <= reg_wdata[5:0];
            scan_write <= 1'b1;
          end
          DATA_PHASE: begin
            data_phase <= reg_wdata[5:0];
            quarter    <= reg_wdata[12:8];
          end
          COMMIT:      commit <= reg_wdata[0];
          SCAN_CFG: begin
            scan_words <= reg_wdata[15:0];
            settle     <= reg_wdata[23:16];
          end
          CAL_CFG:     cal_words <= reg_wdata[15:0];
          ADAPT_CFG: begin
            phases     <= reg_wdata[3:0];
            step       <= reg_wdata[5:4];
            decimation <= reg_wdata[15:8];
            rounds     <= reg_wdata[31:16];
          end
          ADAPT_DWELL: begin
            dwell   <= reg_wdata[15:0];
            average <= reg_wdata[31:16];
          end
          RANGE_LIMIT: range_limit <= reg_wdata[23:0];
          ALIGN_CFG: begin
            align_words    <= reg_wdata[11:0];
            align_position <= reg_wdata[14:12];
          end
          NBR_OFFSET:  offset_override <= {reg_wdata[12:8], reg_wdata[4:0]};
          SLIP:        slip <= reg_wdata[4:0];
          MARGIN_CFG:  margin_words <= reg_wdata[15:0];
          default:     if (timeout_address) timeouts[24*timeout_slot +: 24] <= reg_wdata[23:0];
        endcase
      end
    end
  end

  // FLAGS
  // A set in the same cycle as a host clear wins, so no event is lost.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flags <= '0;
    end else if (flags_clear) begin
      flags <= flag_set;
    end else begin
      if (reg_we && reg_addr == FLAGS) flags <= (flags & ~reg_wdata[17:0]) | flag_set;
      else                             flags <= flags | flag_set;
    end
  end

  // COUNTERS
  logic [2:0] margin_step [8];

  assign margin_step[0] = margin_even;
  assign margin_step[1] = margin_odd;
  assign margin_step[2] = ones_even;
  assign margin_step[3] = ones_odd;
  assign margin_step[4] = zero_margin_even;
  assign margin_step[5] = zero_margin_odd;
  assign margin_step[6] = zeros_even;
  assign margin_step[7] = zeros_odd;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      err_count <= '0;
      for (int k = 0; k < 8; k++) margin[k] <= '0;
    end else begin
      if (err_count_clear || (reg_we && reg_addr == ERR_COUNT))
        err_count <= err_count_enable ? {26'd0, prbs_fails} : 32'd0;
      else if (err_count_enable && err_count <= 32'hffffffff - {26'd0, prbs_fails})
        err_count <= err_count + {26'd0, prbs_fails};
      else if (err_count_enable)
        err_count <= 32'hffffffff;

      for (int k = 0; k < 8; k++) begin
        if (margin_write)
          margin[k] <= '0;
        else if (margin_enable && margin[k] <= 32'hffffffff - {29'd0, margin_step[k]})
          margin[k] <= margin[k] + {29'd0, margin_step[k]};
        else if (margin_enable)
          margin[k] <= 32'hffffffff;
      end
    end
  end

  // READS
  logic [23:0] timeout_read;
  logic [17:0] taps_a_read, taps_b_read;
  logic [7:0]  level_even_read, level_odd_read;
  logic [4:0]  offset_a_read, offset_b_read;
  logic [31:0] align_a_read, align_b_read;
  logic [31:0] margin_even_read, margin_odd_read, ones_even_read, ones_odd_read;

  assign timeout_read     = timeouts[24*timeout_slot +: 24];
  assign taps_a_read      = tap_code[17:0];
  assign taps_b_read      = tap_code[35:18];
  assign level_even_read  = level_code[7:0];
  assign level_odd_read   = level_code[15:8];
  assign offset_a_read    = offsets[4:0];
  assign offset_b_read    = offsets[9:5];
  assign align_a_read     = align_peaks[31:0];
  assign align_b_read     = align_peaks[63:32];
  assign margin_even_read = margin[0];
  assign margin_odd_read  = margin[1];
  assign ones_even_read   = margin[2];
  assign ones_odd_read    = margin[3];

  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      CTRL:        reg_rdata = {26'd0, control};
      STATUS:      reg_rdata = {25'd0, restarted, point_done, scan_ready, grant, state};
      FLAGS:       reg_rdata = {14'd0, flags};
      TAPS_A:      reg_rdata = {14'd0, taps_a_read};
      TAPS_B:      reg_rdata = {14'd0, taps_b_read};
      TRIMS:       reg_rdata = {8'd0, trim_code};
      LEVELS:      reg_rdata = {16'd0, level_odd_read, level_even_read};
      CLOCK_DELAY: reg_rdata = {26'd0, clock_delay};
      DATA_PHASE:  reg_rdata = {19'd0, quarter, 2'd0, data_phase};
      ERR_COUNT:   reg_rdata = err_count;
      SCAN_CFG:    reg_rdata = {8'd0, settle, scan_words};
      CAL_CFG:     reg_rdata = {16'd0, cal_words};
      ADAPT_CFG:   reg_rdata = {rounds, decimation, 2'd0, step, phases};
      ADAPT_DWELL: reg_rdata = {average, dwell};
      RANGE_LIMIT: reg_rdata = {8'd0, range_limit};
      ALIGN_CFG:   reg_rdata = {17'd0, align_position, align_words};
      NBR_OFFSET:  reg_rdata = {19'd0, offset_b_read, 3'd0, offset_a_read};
      ALIGN_A:     reg_rdata = align_a_read;
      ALIGN_B:     reg_rdata = align_b_read;
      MARGIN_EVEN: reg_rdata = margin_even_read;
      MARGIN_ODD:  reg_rdata = margin_odd_read;
      ONES_EVEN:   reg_rdata = ones_even_read;
      ONES_ODD:    reg_rdata = ones_odd_read;
      SLIP:        reg_rdata = {27'd0, slip};
      MARGIN_CFG:  reg_rdata = {16'd0, margin_words};
      ZERO_MARGIN_EVEN: reg_rdata = margin[4];
      ZERO_MARGIN_ODD:  reg_rdata = margin[5];
      ZEROS_EVEN:       reg_rdata = margin[6];
      ZEROS_ODD:        reg_rdata = margin[7];
      default:     if (timeout_address) reg_rdata = {8'd0, timeout_read};
    endcase
  end

endmodule
