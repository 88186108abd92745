# Demux sampling phase

The first rx_div clocked its TSPC flop straight from the buffer output that also clocks the odd slicers. Every
divider edge then followed the even decision by only the flop and driver delay, about 10 ps before the even
latch output moved.

## Cause

The even slicer and its SR latch take 27.7 ps from the falling edge of the slicer clock to the latch output at
tt, while the divider took about 18 ps. The demuxes therefore sampled just ahead of each even transition.

- Even hold margin was 10 ps at tt (bench/rx_clock.py margin, schematic, divider without delay).
- The sample caught the odd bit decided before the even one, so each word started with an odd bit.

## Fix

rx_div now passes ck8g through eleven rx_inv stages before the first flop. The odd count makes the divider toggle
after the falling edge of ck8g (the odd decision), and the chain places the sample about 120 to 130 ps after the
even decision. That lies between the odd latch edge and the next even latch edge, so each word holds an even
bit and the odd bit decided after it. Runs with eight and ten stages on the rising edge gave 20 and 26 ps of
even setup margin against 44 and 40 ps of odd hold margin, which set the length of the chain.
