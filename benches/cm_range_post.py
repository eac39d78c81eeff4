# ---------------------------------------------------------------------------------------------
# cm_range_post.py: best-fit line over both common modes, over-range codes
# ---------------------------------------------------------------------------------------------

import syspost
from scarp import best_fit

columns = syspost.table()
if len(columns["code"]) != 24:
    raise SystemExit(f"post: cm_range needs 24 conversions, codes.txt has {len(columns['code'])}")

# in-range centres
centres = [i for i in range(24) if i % 12 < 8]
inputs = [columns["input_v"][i] for i in centres]
codes = [columns["code"][i] for i in centres]
both = best_fit(inputs, codes)
syspost.say("fit_err_lsb", both["fit_err_lsb"])
for name, part in (("cmlo", slice(0, 8)), ("cmhi", slice(8, 16))):
    own = best_fit(inputs[part], codes[part])
    syspost.say(f"fit_err_{name}_lsb", own["fit_err_lsb"])
    syspost.say(f"offset_{name}_codes", own["offset_codes"])

# over-range inputs
wrong = 0
for i in range(24):
    if i % 12 >= 8:
        expected = 255 if columns["input_v"][i] > 0 else 0
        wrong += columns["code"][i] != expected
syspost.say("over_wrong", wrong)
print("# codes: " + " ".join(str(code) for code in columns["code"]))
syspost.say("cpu_s", syspost.cpu_seconds())
syspost.say("cpu_s_per_us", syspost.cpu_per_us(12.16))
