# ---------------------------------------------------------------------------------------------
# offset_post.py: converter offset from eight conversions over one LSB
# ---------------------------------------------------------------------------------------------

import syspost

LSB = 2.4 / 256
rows = syspost.table()
if len(rows["code"]) != 8:
    raise SystemExit(f"post: offset needs 8 conversions, codes.txt has {len(rows['code'])}")
estimates = [v / LSB + 127.5 - code for v, code in zip(rows["input_v"], rows["code"])]
offset = sum(estimates) / len(estimates)
# positive: the 127/128 edge sits above 0 V
syspost.say("offset_signed_lsb", offset)
syspost.say("offset_lsb", abs(offset))
syspost.say("cpu_s", syspost.cpu_seconds())
syspost.say("cpu_s_per_us", syspost.cpu_per_us(4.16))
