# plate_range, attempt 2: gated strobe and the 18 um switch NMOS

Row plate_range (design review F7): in the sndr record no bottom plate may leave vrefn - 0.1 V ..
vref + 0.1 V of the die's reference pins.

Change tried: the comparator's strobe gated off while the switches track (clock_buffer) and the
sampling switch's NMOS widened to 18 um (tgate), so that the top plate is held harder by the
input while the DAC returns to its SAMPLE pattern.

Result: no change of the excursion (440 to 497 mV over the five corners in the CI run of
b5b0965). Kept, for the sampling linearity (sndr_corners); the row stays unmet.

Why it is not enough: the largest excursions come at the edge into DONE, where the DAC returns
in the same 0.5 ns in which the switches close; the top plate moves before the switches conduct.
