# plate_range, attempt 4: break-before-make pre-drivers with a slow turn-on

Row plate_range (design review F7): in the sndr record no bottom plate may leave vrefn - 0.1 V ..
vref + 0.1 V of the die's reference pins.

Change tried, on a scratch copy of the sndr bench's tt deck cut to its first 3.2 us (408 mV there
with the drivers as built): each bit's inverter got a pre-driver on vref and vrefn, a shared
inverter and two gate drivers, each with a fast turn-off (0.15 um devices) and a slow turn-on
(0.42 / 1 um devices), so that the final PMOS and NMOS break before they make and the plate
moves slowly. The final NMOS was made three times wider for its 1.2 V gate drive.

Result: 528 mV, at the edge into DONE (bit 6 of side P, 0.53 V above vref) and just after the
reset. Between its fast turn-off and its slow turn-on a switching plate is driven by neither
device, and it follows the open top plate freely. Not adopted.

What it shows: a slow edge must keep the plate driven throughout, by current-limited drive of both
devices (slew-rate control), not by a delay between them. That was not built.
