# ---------------------------------------------------------------------------------------------
# ripple_post.py: largest move of the mid-scale code under ripple
# ---------------------------------------------------------------------------------------------

import syspost

codes = syspost.table()["code"]
if len(codes) != 34:
    raise SystemExit(f"post: ripple needs 34 conversions, codes.txt has {len(codes)}")
quiet, counted = codes[0], codes[2:]
syspost.say("quiet_code", quiet)
syspost.say("code_shift_lsb", max(abs(code - quiet) for code in counted))
syspost.say("code_min", min(counted))
syspost.say("code_max", max(counted))
syspost.say("cpu_s", syspost.cpu_seconds())
syspost.say("cpu_s_per_us", syspost.cpu_per_us(17.16))
