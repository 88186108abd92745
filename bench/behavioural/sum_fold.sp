.subckt sum_fold foldp foldn outp outn vdd vss

* FOLD NODES
* Ammeters hold the fold nodes at 0.5 V and sense what the taps draw.
Vfp foldp vss 0.5
Vfn foldn vss 0.5

* SHARED LOAD
* Output moves 500 ohm times the drawn current, around 0.29 V.
Bop op vss V = 0.29 + 500*(i(vfp) + 1.1m)
Bon on vss V = 0.29 + 500*(i(vfn) + 1.1m)
Rop op outp 200
Ron on outn 200
Cop outp vss 40f
Con outn vss 40f
.ends sum_fold
