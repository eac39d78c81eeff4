"""Post script of the block benches: the CPU time of the deck's analyses."""

import syspost

syspost.say("cpu_s", syspost.cpu_seconds())
