# ---------------------------------------------------------------------------------------------
# agg244_post.py: spread of 32 codes at code 244's centre
# ---------------------------------------------------------------------------------------------

import syspost

codes = syspost.table()["code"]
if len(codes) != 32:
    raise SystemExit(f"post: agg244 needs 32 conversions, codes.txt has {len(codes)}")
syspost.say("code_spread_lsb", max(codes) - min(codes))
syspost.say("code_dev_lsb", max(abs(code - 244) for code in codes))
syspost.say("code_mean", sum(codes) / len(codes))
syspost.say("cpu_s", syspost.cpu_seconds())
syspost.say("cpu_s_per_us", syspost.cpu_per_us(16.16))
