* ---------------------------------------------------------------------------------------------
* dout_code.spice: dout7..0 read as one number, node code
* ---------------------------------------------------------------------------------------------
* One threshold at half the rail (the cells' 50 % point); vsup is the including deck's rail.
bcode code 0 v = 128*(v(dout7)>{vsup/2}) + 64*(v(dout6)>{vsup/2}) + 32*(v(dout5)>{vsup/2})
+ + 16*(v(dout4)>{vsup/2}) + 8*(v(dout3)>{vsup/2}) + 4*(v(dout2)>{vsup/2})
+ + 2*(v(dout1)>{vsup/2}) + (v(dout0)>{vsup/2})
