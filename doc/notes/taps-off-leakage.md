# Tap weight at code 0 from tail leakage

The first tap_cell used nmos_slvt tails. A slice whose bit is low has its tail gate pulled to vss, but an slvt tail still leaks tens of nA at Vgs = 0, and slice 4 has 64 fins per half. That leakage runs through a pair at very low current density, where gm/I is near 30 /V against about 4.6 /V for a degenerated slice that is on. The small current therefore still carried a sizeable share of a unit's transconductance.

- Figure: at tt, with every tap at code 0 and sign high, each tap's weight was 0.0033 of through (0.22 LSB), so the steps from -1 to 0 and from 0 to 1 differed by 0.45 LSB (tap_weight testbench at DC, schematic).
- Fix: the tails and their dummies are nmos_rvt, biased from an rvt replica in tap_bias (nbias near 0.385 V at tt). The code-0 weight is now 3e-5 of through and the smallest step over all codes is 1.000 LSB at tt.
