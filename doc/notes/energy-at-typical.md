# Energy at typical on the repaired bias

The bias repair for the slow-hot corner raised the lane's energy at tt from 1.192 to 1.259 pJ/bit, above the
1.2 pJ/bit stretch row. The summer's booster and larger common gate added about 0.9 mA, the delay stages about
0.07 mA each with their common-mode loops, and the four rx_input copies about 0.05 mA each. Runs:
`signoff sim signoff/plux.toml lane --corner tt`, schematic.

| step | energy at tt | eye at tt | run |
|---|---|---|---|
| repaired bias (rx_input, dl_stage, tap_bias, sum_fold) | 1.259 pJ/bit | 178.8 mV, taps at zero after an ALIGN failure | commit 4c37484 |
| the victim's dummy tap idle, through_gm without quads, ALIGN repaired | 1.236 pJ/bit | 201.1 mV | commit d31eada |
| tap_bias's Rcore from 4.7 to 6.2 kohm, so every tap and through_gm run 27 % less current | 1.190 pJ/bit | 187.4 mV | commit d31eada with the new Rcore |

The dummy tap on the victim's stage only has to load that stage as a tap at code 0 loads a neighbour's first
stage, through its idle pairs. Its dummy tails drew a full tap's current into VDD, and its bias is now tied low.

The taps and through_gm held 4.07 mA at tt. Their weights are ratios of one slice to another, so a lower current
on every slice keeps the reach and the weight per code, and only the through gain falls (2.008 to 1.878 at ss_hot,
tap_weight bench). The core stays at the pairs' density (3 uA/fin at tt), and the replica's tail drop is 45 mV at
tt and 36 mV at ss_cold.
