* logic_load: the SAR logic's own supply current on die vddd, in the benches where the logic runs in
* d_cosim (the architecture, Bench conditions: a load sized from the kit, stated in the bench).
* The registers all switch at clk's falling edge, so the charge is drawn there: a triangle of
* 0.4 ns base after each falling edge (50 ns + k*50 ns), of charge q_logic per edge.
* q_logic = I_avg / 20 MHz with I_avg = 11.9 uA, the synthesised logic's average vddd current at tt, measured by
* benches/logic_cells.spice (spice/sar_logic_cells.spice at transistor level).
.param i_logic_avg = 11.9u
.param q_logic = {i_logic_avg * 50n}
ilogic vddd vss pulse(0 {2 * q_logic / 0.4n} 50.6n 0.2n 0.2n 0 50n)
