* noise_inj: the system benches' one declared input-referred comparator noise source (design review R3).
* Test equipment, not product. The system benches cannot put a series source inside the analog top,
* so this couples the noise onto the two top plates through bench capacitors:
*   topp, topn  the top plates (the comparator's inputs)
*   win         0/1 V window from the bench: 1 while converting, 0 while tracking
* Each strobe sees a new, independent value: a seeded gaussian trrandom held for one clock period
* (50 ns, the 20 MHz clock), repeatable for a given .option seed (never trnoise). Its value changes a
* quarter period before each strobe (rising clk edge), in the middle of the comparator's reset and
* after the DAC has moved at the falling edge, never at a strobe. t_strobe is the bench clock's first
* rising edge (25 ns for a clock written pulse(0 {vdd} 25n ...); give it where the clock differs).
* Outside the window (tracking) the drive is 0 and the tgates hold the plates, so nothing is injected.
* Each top plate gets half the value, in opposite signs: the differential noise has sigma_inj and the
* common mode none. A drive v on a coupling capacitor cc moves a floating plate of total capacitance ct
* by v * cc / (ct + cc), so the drive is scaled by (ct + cc) / cc.
* The two cc add cc_ff = 1 fF to each top plate (0.05 of a 20 fF unit), which the benches' Cp includes.
.subckt noise_inj topp topn win t_strobe=25n
* sigma_inj_mv: the declared input-referred noise. The comparator bench's S-curve (strongarm with
* every device's channel noise, first cut) measured 0.52 mV at tt (0.55 mV with half the noise step)
* and 0.70 mV at ss_hot, each +-0.02 mV; its estimate of the input pair's flicker noise over one
* 32-conversion record adds 0.16 mV in quadrature (0.72 mV at ss_hot). 0.85 mV covers these with
* margin and keeps within the 0.94 mV (0.10 LSB) budget.
.param sigma_inj_mv = 0.85
* ct_ff: total top-plate capacitance a side at tt, 5051 fF (bench ctop: 254.5 units of 19.845 fF, the
* schematic). The MIM's corners move it (about 5980 fF at ss, 4230 fF at ff), and the injected sigma
* with it: 0.72 mV at ss (against 0.70 mV measured at ss_hot), 1.02 mV at ff. Set to the extracted
* figure once the array is drawn.
.param ct_ff = 5051
* cc_ff: the coupling capacitors, small against ct so that they barely load the plates.
.param cc_ff = 1
* tclk: one strobe per clock period (20 MHz)
.param tclk = 50n
vnz nz 0 dc 0 trrandom(2 {tclk} {t_strobe - tclk/4} 1 0)
* drive = +-0.5 x unit gaussian x window x sigma_inj x (ct + cc)/cc, in volts
bdp dp 0 v = 0.5*v(nz)*v(win)*{sigma_inj_mv*1e-3*(ct_ff + cc_ff)/cc_ff}
bdn dn 0 v = -0.5*v(nz)*v(win)*{sigma_inj_mv*1e-3*(ct_ff + cc_ff)/cc_ff}
ccp dp topp {cc_ff*1e-15}
ccn dn topn {cc_ff*1e-15}
.ends noise_inj
