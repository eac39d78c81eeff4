# ---------------------------------------------------------------------------------------------
# settle_post.py: largest top-plate error at a strobe, in LSB
# ---------------------------------------------------------------------------------------------

import syspost

LSB = 2.4 / 256
rows = syspost.table("strobes.txt")
errors = [abs(f - s) / LSB for f, s in zip(rows["fast_v"], rows["slow_v"])]
if len(errors) != 48:
    raise SystemExit(f"post: settle needs 6 conversions x 8 strobes, strobes.txt has {len(errors)}")
worst = max(range(48), key=errors.__getitem__)
syspost.say("err_lsb", errors[worst])
syspost.say("worst_conv", rows["conv"][worst])
syspost.say("worst_bit", 7 - rows["strobe"][worst])
for i in range(6):
    syspost.say(f"code{i}", rows["code"][8 * i])
syspost.say("cpu_s", syspost.cpu_seconds())
syspost.say("cpu_s_per_us", syspost.cpu_per_us(29.2))
