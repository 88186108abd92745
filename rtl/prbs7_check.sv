// Self-synchronising PRBS-7 checker on the 32-bit word.
module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] word,
    output logic [5:0]  fails
);

  logic [6:0]  tail;
  logic [38:0] bits;
  logic [31:0] miss;
  logic [5:0]  count;

  // b[n] against b[n-6] ^ b[n-7]
  always_comb begin
    bits  = {word, tail};
    count = '0;
    for (int j = 0; j < 32; j++) begin
      miss[j] = bits[j + 7] ^ bits[j + 1] ^ bits[j];
      count   = count + {5'd0, miss[j]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tail  <= '0;
      fails <= '0;
    end else begin
      tail  <= word[31:25];
      fails <= count;
    end
  end

endmodule
