# rx_input equaliser and bandwidth

rx_input is the slice's equaliser. A capacitor across the degeneration resistor of its pair (Cpeak across
Rdegen) puts a zero near 2 GHz, so the stage keeps its DC gain of about 0.6 and rises towards the undegenerated
gain above the zero. The zero is fixed. The reference design in "Equalizer for a high-speed data receive
channel" (Engineering Journal of Don, no. 6, 2024, in Russian) tunes R and C digitally, which this slice does
not need for one channel model.

The same cell serves the victim, both neighbours and the forwarded clock. The neighbours' signals therefore
reach the taps through exactly the victim's filter, and the crosstalk estimate stays matched.

## Sizing

The filter makes up for three roll-offs to 8 GHz: the 5 dB channel, the delay stage (about 3.7 dB at tt) and
the summing side (about 1.3 dB). Hand runs of the victim path alone (PRBS-7 through the uncoupled 3 mm trace,
canceller taps at zero, schematic, as-built summing side) gave the eye at the summing node against Cpeak at tt:

| Cpeak | eye at tt | eye at ss_hot |
|---|---|---|
| 3 fF (first cut) | 58.0 mV | |
| 10 fF | 112.8 mV | |
| 15 fF | 156.6 mV | 81.2 mV |
| 22 fF | 177.8 mV | 95.4 mV |

We took 22 fF. At ss_cold the same deck shows the peaks of a PRBS at ±134 mV at the summing node, inside its
±150 mV linear range, with the eye at 169 mV, so the filter does not over-equalise at the slow corner, where R
and C both rise by 20%. These runs used a load of 1130 ohm, and the as-built 1100 ohm figures are in the note on
the lane eye height.

## Figures

`signoff sim signoff/plux.toml rx_input --corner C`, schematic. Peaking is the largest gain over the 100 MHz
gain, from the line source, with pad and termination.

| corner | peaking (dB) | gain low / high | mismatch (%) | compression low / high (dB) | output CM (V) |
|---|---|---|---|---|---|
| tt | 8.97 | 0.624 / 0.590 | 5.50 | 0.12 / 0.29 | 0.529 |
| ss_hot | 8.59 | 0.599 / 0.545 | 9.46 | 0.19 / 0.47 | 0.501 |
| ss_cold | 9.82 | 0.644 / 0.603 | 6.47 | 0.24 / 0.21 | 0.497 |
| ff_cold | 8.37 | 0.633 / 0.604 | 4.67 | 0.07 / 0.30 | 0.556 |

The bench's rx_bandwidth_ghz now reads 62 to 116 GHz, the frequency at which the peaked response falls back
3 dB below its DC value. It no longer describes the stage's speed.

## Forwarded clock

The clock's receiver sees the same peaking, which raises the 8 GHz amplitude into cml2cmos. A hand deck (8 GHz
square wave behind 50 ohm, uncoupled trace, pads, rx_term, rx_input, cml2cmos loaded by clk_delay, schematic)
gave:

| corner | Cpeak | amplitude at rx_input output | cml2cmos duty |
|---|---|---|---|
| tt | 3 fF, 1130 ohm | 34.7 mV | 49.5% |
| tt | 22 fF, 1100 ohm | 86.7 mV | 49.2% |
| ss_cold | 3 fF, 1130 ohm | 37.5 mV | 50.2% |
| ss_cold | 22 fF, 1100 ohm | 107.8 mV | 49.6% |

The duty error stays near 1 ps of the 125 ps period. The clock path bench itself models the receiver as a
Thevenin source and does not see this change.
