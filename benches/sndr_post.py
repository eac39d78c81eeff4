"""sndr post script: SNDR, SFDR and ENOB of the 32-point record (scarp.spectrum_figures).

Prints sndr_db, sfdr_db, enob, clipped (samples at code 0 or 255: design review R1), each code,
and the CPU time per simulated microsecond.
"""

import syspost
from scarp import spectrum_figures

columns = syspost.table()
codes = columns["code"]
if len(codes) != 32:
    raise SystemExit(f"post: the sndr record needs 32 conversions, codes.txt has {len(codes)}")
figures = spectrum_figures(codes, 7)
syspost.say("sndr_db", figures["sndr_db"])
syspost.say("sfdr_db", figures["sfdr_db"])
syspost.say("enob", figures["enob"])
syspost.say("clipped", sum(code in (0, 255) for code in codes))
print("# codes: " + " ".join(map(str, codes)))
syspost.say("cpu_s_per_us", syspost.cpu_per_us(16.16))
