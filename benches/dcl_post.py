# ---------------------------------------------------------------------------------------------
# dcl_post.py: best-fit line of each 32-conversion record
# ---------------------------------------------------------------------------------------------

import syspost
from scarp import best_fit

SIMULATED_US = 32.16

columns = syspost.table()
if len(columns["code"]) != 64:
    raise SystemExit(f"post: dcl needs 64 conversions, codes.txt has {len(columns['code'])}")
fits = {}
for name, part in (("a", slice(0, 32)), ("b", slice(32, 64))):
    fits[name] = best_fit(columns["input_v"][part], columns["code"][part])
    fit = fits[name]
    syspost.say(f"fit_err_{name}_lsb", fit["fit_err_lsb"])
    syspost.say(f"gain_err_{name}_pct", fit["gain_err_pct"])
    syspost.say(f"gain_{name}_codes_per_v", fit["gain_codes_per_v"])
    syspost.say(f"first_code_{name}", fit["first_code"])
    syspost.say(f"last_code_{name}", fit["last_code"])
# the worse of the two records
syspost.say("fit_err_lsb", max(fit["fit_err_lsb"] for fit in fits.values()))
syspost.say("gain_err_pct", max((fit["gain_err_pct"] for fit in fits.values()), key=abs))
syspost.say("cpu_s", syspost.cpu_seconds())
syspost.say("cpu_s_per_us", syspost.cpu_per_us(SIMULATED_US))
