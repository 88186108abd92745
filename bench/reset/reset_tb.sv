// Reset testbench for both controllers: every output bit must be known after reset.
`timescale 1ps / 1ps

module reset_tb;

  // CLOCKS
  logic clk2g = 1'b0;
  logic clk   = 1'b0;
  logic rst_n = 1'b0;

  always #250 clk2g = ~clk2g;
  always #1000 clk = ~clk;

  // INPUTS
  logic [7:0]  rx_data, nbr_a_data, nbr_b_data, reg_addr;
  logic [1:0]  rx_err, pattern;
  logic        grant, reg_we;
  logic [31:0] reg_wdata, payload;

  task automatic drive(input int set);
    logic [31:0] value;
    case (set)
      0:       value = 32'h0000_0000;
      1:       value = 32'hffff_ffff;
      default: value = 32'h5a5a_a5a5;
    endcase
    rx_data    = value[7:0];
    rx_err     = value[9:8];
    nbr_a_data = value[23:16];
    nbr_b_data = value[31:24];
    grant      = value[0];
    reg_addr   = value[15:8];
    reg_wdata  = value;
    reg_we     = value[1];
    pattern    = value[11:10];
    payload    = ~value;
  endtask

  // CONTROLLERS
  logic [31:0] reg_rdata, rx_word;
  logic [35:0] tap_code;
  logic [23:0] trim_code;
  logic [15:0] level_code;
  logic [5:0]  clock_delay;
  logic [1:0]  tx_pattern, nbr_a_pattern, nbr_b_pattern;
  logic [2:0]  state;
  logic [7:0]  flags, tx_data, seg_en;
  logic        mid;

  rx_ctrl rx (
      .clk          (clk),
      .clk2g        (clk2g),
      .rst_n        (rst_n),
      .rx_data      (rx_data),
      .rx_err       (rx_err),
      .nbr_a_data   (nbr_a_data),
      .nbr_b_data   (nbr_b_data),
      .grant        (grant),
      .reg_addr     (reg_addr),
      .reg_wdata    (reg_wdata),
      .reg_we       (reg_we),
      .reg_rdata    (reg_rdata),
      .tap_code     (tap_code),
      .trim_code    (trim_code),
      .level_code   (level_code),
      .clock_delay  (clock_delay),
      .tx_pattern   (tx_pattern),
      .nbr_a_pattern(nbr_a_pattern),
      .nbr_b_pattern(nbr_b_pattern),
      .state        (state),
      .flags        (flags),
      .rx_word      (rx_word)
  );

  tx_ctrl tx (
      .clk    (clk),
      .clk2g  (clk2g),
      .rst_n  (rst_n),
      .pattern(pattern),
      .payload(payload),
      .tx_data(tx_data),
      .seg_en (seg_en),
      .mid    (mid)
  );

  // OUTPUT BITS
  localparam int OUTPUT_BITS = 32 + 36 + 24 + 16 + 6 + 2 + 2 + 2 + 3 + 8 + 32 + 8 + 8 + 1;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown;

  assign outputs = {reg_rdata, tap_code, trim_code, level_code, clock_delay, tx_pattern,
                    nbr_a_pattern, nbr_b_pattern, state, flags, rx_word, tx_data, seg_en, mid};

  // A forced unknown checks the count itself.
  int forced_unknowns = 0;

  task automatic check();
    logic [OUTPUT_BITS-1:0] value;
    value = outputs;
    for (int i = 0; i < forced_unknowns && i < OUTPUT_BITS; i++) value[i] = 1'bx;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  // SEQUENCE
  // Each input set is held through reset and for 64 words after it.
  int total_unknown;

  initial begin
    void'($value$plusargs("force_unknown=%d", forced_unknowns));
    unknown = '0;
    for (int set = 0; set < 3; set++) begin
      drive(set);
      rst_n = 1'b0;
      repeat (4) @(negedge clk);
      check();
      @(negedge clk) rst_n = 1'b1;
      repeat (64) begin
        @(negedge clk);
        check();
      end
    end

    total_unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) total_unknown += int'(unknown[i]);
    $display("unknown_outputs = %0d", total_unknown);
    $display("checked_outputs = %0d", OUTPUT_BITS);
    $finish;
  end

endmodule
