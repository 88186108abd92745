// PRBS-7 generator, 32 bits a cycle, bit 0 first.
module prbs7_gen #(
    parameter int PHASE = 0   // bits the sequence is advanced at reset, 0 to 126
) (
    input  logic        clk,
    input  logic        rst_n,
    output logic [31:0] word
);

  // SEED
  function automatic logic [6:0] seed_at(input int steps);
    logic [6:0] seed;
    seed = 7'h7f;
    for (int n = 0; n < steps % 127; n++) seed = {seed[1] ^ seed[0], seed[6:1]};
    return seed;
  endfunction

  localparam logic [6:0] SEED = seed_at(PHASE);

  logic [6:0]  state;   // last seven bits sent, bit 6 latest
  logic [38:0] bits;

  always_comb begin
    bits = {32'd0, state};
    for (int j = 0; j < 32; j++)
      bits[j + 7] = bits[j + 1] ^ bits[j];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SEED;
      word  <= '0;
    end else begin
      state <= bits[38:32];
      word  <= bits[38:7];
    end
  end

endmodule
