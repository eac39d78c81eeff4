# ---------------------------------------------------------------------------------------------
# power_post.py: CPU time of the power bench
# ---------------------------------------------------------------------------------------------
# The deck prints the power itself.

import syspost

syspost.say("cpu_s", syspost.cpu_seconds())
syspost.say("cpu_s_per_us", syspost.cpu_per_us(2.21))
