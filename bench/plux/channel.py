import math

from plux import spice
from plux.parts import TRACE

EDGE = 12.5e-12  # linear ramp with 10 ps from 10 to 90 %
SETTLED = 2e-9

# DECKS
VICTIM_DRIVEN = """* VICTIM DRIVEN
Vv sv 0 dc 0 ac 1
Rsv sv vn 50
Ran an 0 50
Rbn bn 0 50
Xv an vn bn af vf bf 0 trace3
Raf af 0 50
Rvf vf 0 50
Rbf bf 0 50
"""
CLOCK_LINE = """* CLOCK LINE
Vc sc 0 dc 0 ac 1
Rsc sc cn 50
Xc cn cf 0 trace1
Rcf cf 0 50
"""


def loss_deck(header):
    return f"""channel insertion loss at 8 GHz
.include {header}
.include {TRACE}

{VICTIM_DRIVEN}
{CLOCK_LINE}
.ac lin 5 0 8e9

.control
run
meas ac victim_db find vdb(vf) at=8e9
meas ac clock_db find vdb(cf) at=8e9
.endc
.end
"""


def fext_deck(header):
    lines = [f"channel far-end crosstalk step\n.include {header}\n.include {TRACE}\n"]
    for name, driven in (("xa", "a"), ("xv", "v"), ("xb", "b")):
        lines.append(f"* {driven.upper()} DRIVEN")
        lines.append(f"V{name} s{name} 0 pwl(0 0 20p 0 {20e-12 + EDGE:.4g} 1)")
        for line in "avb":
            near = f"s{name}" if line == driven else "0"
            lines.append(f"R{name}{line}n {near} {name}_{line}n 50")
            lines.append(f"R{name}{line}f {name}_{line}f 0 50")
        lines.append(f"X{name} {name}_an {name}_vn {name}_bn {name}_af {name}_vf {name}_bf 0 trace3\n")
    lines.append(f".tran 0.25p {SETTLED:.4g} 0 0.25p")
    for name in ("xa", "xb"):
        lines.append(f".meas tran {name}_min min v({name}_vf)")
        lines.append(f".meas tran {name}_max max v({name}_vf)")
    lines.append(f".meas tran victim_step find v(xv_vf) at={SETTLED * 0.99:.4g}")
    lines.append(".end\n")
    return "\n".join(lines)


def transfer_deck(header):
    return f"""channel transfer to 32 GHz
.include {header}
.include {TRACE}

{VICTIM_DRIVEN}
* NEIGHBOUR A DRIVEN
Va sa 0 dc 0 ac 1
Rsa sa xan 50
Rxvn xvn 0 50
Rxbn xbn 0 50
Xa xan xvn xbn xaf xvf xbf 0 trace3
Rxaf xaf 0 50
Rxvf xvf 0 50
Rxbf xbf 0 50

{CLOCK_LINE}
.ac lin 320 0.1e9 32e9

.control
run
wrdata victim.txt 2*v(vf)
wrdata fext.txt 2*v(xvf)
wrdata clock.txt 2*v(cf)
.endc
.end
"""


# FIGURES

def run(folder, header):
    """Measures of the insertion loss deck and of the far-end crosstalk deck."""
    loss = spice.measures(spice.run(loss_deck(header), folder, "channel_loss", ["victim_db", "clock_db"]))
    fext = spice.measures(spice.run(fext_deck(header), folder, "channel_fext",
                                    ["xa_min", "xa_max", "xb_min", "xb_max", "victim_step"]))
    return loss, fext


def figures(loss, fext):
    """(name, value) of the printed figures, the crosstalk ratio once for each neighbour."""
    # S21 = 2*V(far)/V(source), with a 1 V source
    incident = 20 * math.log10(2)
    found = [("victim_loss_db", -(loss["victim_db"] + incident))]
    for name in ("xa", "xb"):
        peak = max(abs(fext[f"{name}_min"]), abs(fext[f"{name}_max"]))
        found.append(("fext_peak_ratio", peak / abs(fext["victim_step"])))
    found.append(("clock_loss_db", -(loss["clock_db"] + incident)))
    return found
