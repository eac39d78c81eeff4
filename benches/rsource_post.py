# ---------------------------------------------------------------------------------------------
# rsource_post.py: largest source resistance that tracks to 0.25 LSB
# ---------------------------------------------------------------------------------------------

import math
import re

import syspost

LIMIT_MV = 0.25 * 2400.0 / 256

log = syspost.folder() / "run.log"
text = log.read_text(errors="replace") if log.exists() else ""
points = sorted((float(r), float(e)) for r, e in re.findall(r"^err_r([0-9.]+)_mv = ([-+0-9.eE]+)\s*$", text, re.MULTILINE))
if len(points) != 7:
    raise SystemExit(f"post: {log} holds {len(points)} of the 7 err_rR_mv lines")
for r, e in points:
    syspost.say(f"err_r{int(r)}_mv", e)
# log(error) linear in R between the two resistances around the limit
crossing = None
for (r0, e0), (r1, e1) in zip(points, points[1:]):
    if e0 <= LIMIT_MV < e1:
        crossing = r0 + (r1 - r0) * math.log(LIMIT_MV / e0) / math.log(e1 / e0)
        break
# A sweep that does not bracket the limit stops: its figure would be a bound, not a crossing.
if crossing is None:
    raise SystemExit(f"post: the errors {[e for _, e in points]} mV do not cross {LIMIT_MV:.3f} mV between "
                     f"{points[0][0]:.0f} and {points[-1][0]:.0f} Ohm: widen the sweep")
syspost.say("err_limit_mv", LIMIT_MV)
syspost.say("rsource_max_ohm", crossing)
syspost.say("cpu_s", syspost.cpu_seconds())
