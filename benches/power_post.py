"""power post script: the CPU time per simulated microsecond (the deck prints the power itself)."""

import syspost

syspost.say("cpu_s", syspost.cpu_seconds())
syspost.say("cpu_s_per_us", syspost.cpu_per_us(2.21))
