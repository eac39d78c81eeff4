* dout_code: the converter's output dout7..0 read as one number, node code (0..255), for the decks'
* read-out. One threshold at vddd/2, the cells' 50 % point; the parameter vddd is the deck's rail.
bcode code 0 v = 128*(v(dout7)>{vddd/2}) + 64*(v(dout6)>{vddd/2}) + 32*(v(dout5)>{vddd/2})
+ + 16*(v(dout4)>{vddd/2}) + 8*(v(dout3)>{vddd/2}) + 4*(v(dout2)>{vddd/2})
+ + 2*(v(dout1)>{vddd/2}) + (v(dout0)>{vddd/2})
