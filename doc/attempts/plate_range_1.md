# plate_range, attempt 1: drivers resized for the extracted loads

Row plate_range (design review F7): in the sndr record no bottom plate may leave vrefn - 0.1 V ..
vref + 0.1 V of the die's reference pins.

Change tried: the dac_driver widths recomputed by tools/size.py for one time constant of 2 ns on
each plate's extracted load (the array's extraction in place of the schematic's estimate), so
that every plate is held as stiffly as its load allows within the settling budget.

Result: the largest excursion at ss_cold went from 485 to 460 mV (sndr bench through
`signoff sim`; logs not kept). Kept, as the drivers' sizes; the row stays unmet.

Why it is not enough: a held plate is tied to the top plate by its units and to its driver by the
driver's on-resistance, so it follows a top-plate step until the driver pulls it back within a
time constant. With every plate at the same time constant, a held plate moves by nearly the top
plate's step (up to 0.6 V at the edge into DONE).
