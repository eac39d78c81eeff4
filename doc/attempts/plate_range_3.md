# plate_range, attempt 3: slow switch turn-on, the DAC's return in SAMPLE, stronger pull-downs

Row plate_range (design review F7): in the sndr record no bottom plate may leave vrefn - 0.1 V ..
vref + 0.1 V of the die's reference pins.

Runs by hand at tt on a copy of the sndr bench's tt deck cut to its first 3.2 us (412 mV there as
built; logs not kept). At the edge into DONE, bit 7 returns to vref through its PMOS (gate drive
1.2 V) while bits 6 to 4 fall to vrefn through their NMOS (1.8 V); the falls come first, the open
top plate drops by about 0.5 V within 0.5 ns, and every plate that holds follows it.

| change | largest excursion |
|---|---|
| as built | 412 mV |
| switches turned on slowly (en rising over 3 to 12 ns, the sampling edge unchanged) | 436 mV |
| the DAC's return moved to the edge into SAMPLE, while the switches track | 309 mV |
| both of the above | 271 mV |
| bits 5 to 1 with 3x NMOS | 429 mV |
| bits 5 to 1 with 2x NMOS and 2x PMOS | 320 mV |

None adopted: the return in SAMPLE departs from the architecture's operation (the DAC returns in
DONE), and the faster falls widen the rise-fall mismatch. The steps inside a conversion give 85
to 114 mV at tt by themselves.

Analysis of what remains: a held plate with driver time constant tau_h follows a top-plate edge
of slope s by about s * tau_h (up to the step). Under 100 mV with tau_h about 1 ns at tt needs the
top plate to move at 0.1 V/ns or slower, so the DAC's edges must last 6 to 10 ns, with the
settling still inside the 25 ns to the strobe at the slow corners (settle_err) and the DONE
return still inside the tracking time. That needs slew-controlled, break-before-make pre-drivers
on every bit (a new supply pair on dac_driver), equal rise and fall, final devices sized for the
hold, and the sampling timing at every corner checked again (sndr_corners has 0.03 dB of margin at
tt in the CI run of 01df583). Not built.
