# Forwarded clock duty cycle

The first tx_clkfwd gave an 8 GHz clock at the pad with a duty cycle of 52.9 %, and its high time
alternated between 64 ps and 68.5 ps. Two faults added up:

- The SST segment's pull-down turned on more slowly than its pull-up, so every falling pad edge came about
  3 ps late. The NOR predriver's two-high PMOS stack (6 fins) was weaker than the NAND's NMOS stack.
- In tx_xor2 the true phases reached the core through a 2-fin transmission gate that was faster than the
  inverter making the complements. Edges of ck0 and ck90 that pass the inverter came about 2 ps later
  than those passing the gate, so alternate half periods differed.

We widened the NOR stack to 10 fins and narrowed the NAND stack to 5 fins, and cut the transmission gates
to 1 fin. The pad duty cycle is now 49.9 % at tt, with high times within 0.5 ps of 62.5 ps. The rising
and falling data edges at the pad now sit within 2 ps of each other on average. Both figures come from the
schematic, in bench/tx_lane.py at tt (the edge split from its waveform).
