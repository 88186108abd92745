// Transmit word source and 32-to-8 gearbox for one lane.
module tx_ctrl #(
    parameter int PHASE = 0
) (
    input  logic        clk,
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic [1:0]  pattern,
    input  logic [31:0] payload,
    output logic [7:0]  tx_data,
    output logic [7:0]  seg_en
    output logic        mid
);
