// Word capture on the 2 GHz clock and gearbox into the 500 MHz domain.
module rx_edge (
    input  logic        clk,
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic [7:0]  rx_data,
    input  logic [1:0]  rx_err,
    input  logic [7:0]  nbr_a_data,
    input  logic [7:0]  nbr_b_data,
    output logic [31:0] data_word,
    output logic [7:0]  err_word,
    output logic [31:0] nbr_a_word,
    output logic [31:0] nbr_b_word,
    output logic        word_clock_alive
);

  // EDGE STAGE
  logic [7:0]  data_q, nbr_a_q, nbr_b_q;
  logic [1:0]  err_q;
  logic [31:0] data_shift, nbr_a_shift, nbr_b_shift;
  logic [7:0]  err_shift;
  logic [2:0]  edge_count;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      data_q      <= '0;
      err_q       <= '0;
      nbr_a_q     <= '0;
      nbr_b_q     <= '0;
      data_shift  <= '0;
      err_shift   <= '0;
      nbr_a_shift <= '0;
      nbr_b_shift <= '0;
      edge_count  <= '0;
    end else begin
      data_q      <= rx_data;
      err_q       <= rx_err;
      nbr_a_q     <= nbr_a_data;
      nbr_b_q     <= nbr_b_data;
      data_shift  <= {data_q, data_shift[31:8]};
      err_shift   <= {err_q, err_shift[7:2]};
      nbr_a_shift <= {nbr_a_q, nbr_a_shift[31:8]};
      nbr_b_shift <= {nbr_b_q, nbr_b_shift[31:8]};
      edge_count  <= edge_count + 3'd1;
    end
  end

  // WORD DOMAIN
  // Bit 2 of the edge count flips once a word while clk2g runs.
  logic count_msb_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data_word        <= '0;
      err_word         <= '0;
      nbr_a_word       <= '0;
      nbr_b_word       <= '0;
      count_msb_q      <= 1'b0;
      word_clock_alive <= 1'b0;
    end else begin
      data_word        <= data_shift;
      err_word         <= err_shift;
      nbr_a_word       <= nbr_a_shift;
      nbr_b_word       <= nbr_b_shift;
      count_msb_q      <= edge_count[2];
      word_clock_alive <= edge_count[2] != count_msb_q;
    end
  end

endmodule
