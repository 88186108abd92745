# Operating point of the summing side

The first CM loop in sum_fold was a PMOS pair with a mirror load driving a 500 fF node. Its high-impedance output left ngspice's Newton iteration to gmin stepping at every operating point, even in a deck that held only the through path and sum_fold. With sum_fold replaced by resistors the same deck converged directly. The loop now uses diode-connected loads on both sides of the sense pair and a 1:8 mirror into the PMOS diode that sets the fold sources, with 400 fF from pgate to vdd, so every loop node is at low impedance.

That was not enough for the testbench. The four slicer input pairs that load the summing node have their tails off, and their common source node was held only by leakage.

- Figure: at tt, with a fresh operating point for each code, codes 30 and 31 failed after gmin stepping, source stepping and the transient fallback ("trouble with node nbias"). Code 31 on its own failed after about 100 s.
- Fix: a 1 Mohm resistor to vdd defines each stand-in tail node. Code 31 then converges in about 1 s, and all 63 codes converge at tt and ss_cold in about 85 s.
- KLU still fails at 4 of the 63 codes with the fix in place, so the testbench uses the default solver.

## Fold nodes during source stepping

After the taps and through_gm moved to lvt pairs and slvt quads, the canceller bench at ss_cold stopped on its
trained run with the neighbours quiet. Source stepping failed, and the supply-ramp start that follows it failed
with a singular matrix at the fold node. While the supply is low every device on a fold node is off, so the node
has no DC path. Which code set fails is a matter of chance, and the old cells failed at other codes.

- Figure: we found the operating point of that deck (ss_cold, trims, levels and clock code as trained) at ten
  tap code sets. Without a hold, 4 of the 10 failed. The cells before the change failed 1 of the 10.
- Fix: a 1 Mohm bleed from each fold node to vss in sum_fold. It draws about 0.5 uA against 2.2 mA, the same on
  both sides. With it, the one remaining failure (every tap at -31) stops in clk_delay, not in the canceller.
