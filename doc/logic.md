# Slice logic

The slice's logic is two SystemVerilog controllers in `rtl/`, one module a file. `rx_ctrl` runs the receiver's
training and checks the received data. `tx_ctrl` makes the transmitter's words. Both work on a 32-bit word at
500 MHz and hold their 2 GHz edge stages in RTL. The link model runs both through Verilator, and the flow takes
them through Yosys and OpenROAD.

## rx_ctrl ports

| port | direction | width | clock | function |
|---|---|---|---|---|
| `clk` | in | 1 | | 500 MHz logic clock |
| `clk2g` | in | 1 | | 2 GHz word clock from `rx_div`, `clk` is this divided by 4 with rising edges aligned |
| `rst_n` | in | 1 | async | reset, asserted low, released on `clk` |
| `rx_data` | in | 8 | `clk2g` | word from the two demuxes, bit 0 earliest in time, even bits from the even slicers |
| `rx_err` | in | 2 | `clk2g` | error slicer decisions, once a word: bit 0 from the even error slicer on the edge of `rx_data` bit 6, bit 1 from the odd one on the edge of bit 7 |
| `nbr_a_data`, `nbr_b_data` | in | 8 | `clk2g` | words sent by the neighbours, from the adjacent slices, bit 0 earliest |
| `grant` | in | 1 | `clk` | the link schedule lets this slice run SCAN and ADAPT |
| `reg_addr` | in | 8 | `clk` | register byte address |
| `reg_wdata` | in | 32 | `clk` | register write data |
| `reg_we` | in | 1 | `clk` | register write strobe |
| `reg_rdata` | out | 32 | `clk` | register read data, combinational from `reg_addr` |
| `tap_code` | out | 6 × 6 | `clk` | tap codes, tap 0 in bits 5:0, each sign and magnitude with bit 5 set for a negative weight |
| `trim_code` | out | 4 × 6 | `clk` | slicer trims, data even, data odd, error even, error odd, two's complement |
| `level_code` | out | 2 × 7 | `clk` | error levels, even and odd |
| `clock_delay` | out | 6 | `clk` | clock delay code |
| `tx_pattern` | out | 2 | `clk` | pattern asked of this lane's own transmitter |
| `nbr_a_pattern`, `nbr_b_pattern` | out | 2 | `clk` | patterns asked of the neighbours' transmitters |
| `state` | out | 3 | `clk` | sequencer state |
| `flags` | out | 8 | `clk` | sticky flags, as in the status register |

Patterns are 0 for mission data, 1 for PRBS-7, 2 for the mid level and 3 for quiet (every bit low).

## tx_ctrl ports

| port | direction | width | clock | function |
|---|---|---|---|---|
| `clk` | in | 1 | | 500 MHz logic clock |
| `clk2g` | in | 1 | | 2 GHz word clock from the TX divider |
| `rst_n` | in | 1 | async | reset, asserted low, released on `clk` |
| `pattern` | in | 2 | `clk` | pattern to send, coded as above |
| `payload` | in | 32 | `clk` | mission data word |
| `tx_data` | out | 8 | `clk2g` | word to `tx_mux8to4`, bit 0 sent first |
| `seg_en` | out | 8 | `clk` | SST segments enabled |
| `mid` | out | 1 | `clk` | SST mid level, half the segments high and half low |
