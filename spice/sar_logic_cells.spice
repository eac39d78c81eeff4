* sar_logic_cells: the SAR logic (rtl/sar_logic.sv) as sky130_fd_sc_hd cells.
* Generated from the routed netlist (6_final.v, no tap or fill cells) of the stock OpenROAD
* flow (flow/config.mk) by flow/cells2spice.py, run by flow/flow.sh (make flow); do not edit.
* Pin order of each cell from the kit's sky130_fd_sc_hd.spice; the runner supplies those cells.
* 126 cells: 2 a22o_1, 12 a22oi_1, 28 buf_2, 1 clkbuf_1, 5 clkbuf_8, 1 clkinv_1, 33 dfrtn_1, 16 inv_1, 8 mux2_4, 10 nand2b_1, 2 nand2b_2, 7 nor2_1, 1 nor2_4
.subckt sar_logic clk rst_n cmp sample dacp_b7 dacp_b6 dacp_b5 dacp_b4 dacp_b3 dacp_b2 dacp_b1 dacn_b7 dacn_b6 dacn_b5 dacn_b4 dacn_b3 dacn_b2 dacn_b1 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vpwr vgnd
x1 _010_ vgnd vgnd vpwr vpwr net5 sky130_fd_sc_hd__inv_1
x2 _013_ vgnd vgnd vpwr vpwr net8 sky130_fd_sc_hd__inv_1
x3 _009_ vgnd vgnd vpwr vpwr net4 sky130_fd_sc_hd__inv_1
x4 _008_ vgnd vgnd vpwr vpwr net3 sky130_fd_sc_hd__inv_1
x5 _007_ vgnd vgnd vpwr vpwr net15 sky130_fd_sc_hd__inv_1
x6 _006_ vgnd vgnd vpwr vpwr net14 sky130_fd_sc_hd__inv_1
x7 _005_ vgnd vgnd vpwr vpwr net13 sky130_fd_sc_hd__inv_1
x8 _004_ vgnd vgnd vpwr vpwr net12 sky130_fd_sc_hd__inv_1
x9 _003_ vgnd vgnd vpwr vpwr net11 sky130_fd_sc_hd__inv_1
x10 _002_ vgnd vgnd vpwr vpwr net10 sky130_fd_sc_hd__inv_1
x11 net26 vgnd vgnd vpwr vpwr _015_ sky130_fd_sc_hd__inv_1
x12 net26 net29 vgnd vgnd vpwr vpwr _014_ sky130_fd_sc_hd__nor2_1
x13 _012_ vgnd vgnd vpwr vpwr net7 sky130_fd_sc_hd__inv_1
x14 _011_ vgnd vgnd vpwr vpwr net6 sky130_fd_sc_hd__inv_1
x15 _000_ vgnd vgnd vpwr vpwr net25 sky130_fd_sc_hd__inv_1
x16 _001_ vgnd vgnd vpwr vpwr st_sample sky130_fd_sc_hd__inv_1
x17 net23 net15 net29 vgnd vgnd vpwr vpwr _016_ sky130_fd_sc_hd__mux2_4
x18 net22 net14 net29 vgnd vgnd vpwr vpwr _017_ sky130_fd_sc_hd__mux2_4
x19 net21 net13 st_bit_0 vgnd vgnd vpwr vpwr _018_ sky130_fd_sc_hd__mux2_4
x20 net20 net12 st_bit_0 vgnd vgnd vpwr vpwr _019_ sky130_fd_sc_hd__mux2_4
x21 net19 net11 st_bit_0 vgnd vgnd vpwr vpwr _020_ sky130_fd_sc_hd__mux2_4
x22 net18 net10 st_bit_0 vgnd vgnd vpwr vpwr _021_ sky130_fd_sc_hd__mux2_4
x23 net17 net1 net29 vgnd vgnd vpwr vpwr _022_ sky130_fd_sc_hd__mux2_4
x24 st_bit_0 _002_ vgnd vgnd vpwr vpwr _060_ sky130_fd_sc_hd__nand2b_1
x25 st_bit_1 st_bit_2 vgnd vgnd vpwr vpwr _038_ sky130_fd_sc_hd__nor2_1
x26 st_bit_1 net1 _060_ _038_ vgnd vgnd vpwr vpwr _023_ sky130_fd_sc_hd__a22oi_1
x27 st_bit_0 _003_ vgnd vgnd vpwr vpwr _039_ sky130_fd_sc_hd__nand2b_1
x28 st_bit_2 st_bit_3 vgnd vgnd vpwr vpwr _040_ sky130_fd_sc_hd__nor2_1
x29 st_bit_2 net1 _039_ _040_ vgnd vgnd vpwr vpwr _024_ sky130_fd_sc_hd__a22oi_1
x30 st_bit_0 _004_ vgnd vgnd vpwr vpwr _041_ sky130_fd_sc_hd__nand2b_1
x31 st_bit_4 st_bit_3 vgnd vgnd vpwr vpwr _042_ sky130_fd_sc_hd__nor2_1
x32 st_bit_3 net1 _041_ _042_ vgnd vgnd vpwr vpwr _025_ sky130_fd_sc_hd__a22oi_1
x33 st_bit_0 _005_ vgnd vgnd vpwr vpwr _043_ sky130_fd_sc_hd__nand2b_1
x34 st_bit_4 st_bit_5 vgnd vgnd vpwr vpwr _044_ sky130_fd_sc_hd__nor2_1
x35 st_bit_4 net1 _043_ _044_ vgnd vgnd vpwr vpwr _026_ sky130_fd_sc_hd__a22oi_1
x36 net29 _006_ vgnd vgnd vpwr vpwr _045_ sky130_fd_sc_hd__nand2b_1
x37 st_bit_5 st_bit_6 vgnd vgnd vpwr vpwr _046_ sky130_fd_sc_hd__nor2_1
x38 st_bit_5 net1 _045_ _046_ vgnd vgnd vpwr vpwr _027_ sky130_fd_sc_hd__a22oi_1
x39 net29 _007_ vgnd vgnd vpwr vpwr _047_ sky130_fd_sc_hd__nand2b_1
x40 st_bit_6 st_bit_7 vgnd vgnd vpwr vpwr _048_ sky130_fd_sc_hd__nor2_1
x41 st_bit_6 net1 _047_ _048_ vgnd vgnd vpwr vpwr _028_ sky130_fd_sc_hd__a22oi_1
x42 st_bit_7 net29 vgnd vgnd vpwr vpwr _049_ sky130_fd_sc_hd__nor2_4
x43 st_bit_7 net1 net16 _049_ vgnd vgnd vpwr vpwr _029_ sky130_fd_sc_hd__a22o_1
x44 net1 vgnd vgnd vpwr vpwr _050_ sky130_fd_sc_hd__inv_1
x45 st_bit_0 _008_ vgnd vgnd vpwr vpwr _051_ sky130_fd_sc_hd__nand2b_1
x46 st_bit_1 _050_ _038_ _051_ vgnd vgnd vpwr vpwr _030_ sky130_fd_sc_hd__a22oi_1
x47 st_bit_0 _009_ vgnd vgnd vpwr vpwr _052_ sky130_fd_sc_hd__nand2b_1
x48 st_bit_2 _050_ _040_ _052_ vgnd vgnd vpwr vpwr _031_ sky130_fd_sc_hd__a22oi_1
x49 st_bit_0 _010_ vgnd vgnd vpwr vpwr _053_ sky130_fd_sc_hd__nand2b_1
x50 st_bit_3 _050_ _042_ _053_ vgnd vgnd vpwr vpwr _032_ sky130_fd_sc_hd__a22oi_1
x51 st_bit_0 _011_ vgnd vgnd vpwr vpwr _054_ sky130_fd_sc_hd__nand2b_1
x52 st_bit_4 _050_ _044_ _054_ vgnd vgnd vpwr vpwr _033_ sky130_fd_sc_hd__a22oi_1
x53 net29 _012_ vgnd vgnd vpwr vpwr _055_ sky130_fd_sc_hd__nand2b_2
x54 st_bit_5 _050_ _046_ _055_ vgnd vgnd vpwr vpwr _034_ sky130_fd_sc_hd__a22oi_1
x55 net29 _013_ vgnd vgnd vpwr vpwr _056_ sky130_fd_sc_hd__nand2b_2
x56 st_bit_6 _050_ _048_ _056_ vgnd vgnd vpwr vpwr _035_ sky130_fd_sc_hd__a22oi_1
x57 st_bit_7 _050_ net9 _049_ vgnd vgnd vpwr vpwr _036_ sky130_fd_sc_hd__a22o_1
x58 net24 net16 net29 vgnd vgnd vpwr vpwr _037_ sky130_fd_sc_hd__mux2_4
x59 clk vgnd vgnd vpwr vpwr clknet_0_clk sky130_fd_sc_hd__clkbuf_8
x60 clknet_0_clk vgnd vgnd vpwr vpwr clknet_2_0__leaf_clk sky130_fd_sc_hd__clkbuf_8
x61 clknet_0_clk vgnd vgnd vpwr vpwr clknet_2_1__leaf_clk sky130_fd_sc_hd__clkbuf_8
x62 clknet_0_clk vgnd vgnd vpwr vpwr clknet_2_2__leaf_clk sky130_fd_sc_hd__clkbuf_8
x63 clknet_0_clk vgnd vgnd vpwr vpwr clknet_2_3__leaf_clk sky130_fd_sc_hd__clkbuf_8
x64 clknet_2_2__leaf_clk vgnd vgnd vpwr vpwr clkload0_Y_open sky130_fd_sc_hd__clkinv_1
x65 clknet_2_3__leaf_clk vgnd vgnd vpwr vpwr clkload1_X_open sky130_fd_sc_hd__clkbuf_1
x66 clknet_2_3__leaf_clk _030_ net30 vgnd vgnd vpwr vpwr _008_ sky130_fd_sc_hd__dfrtn_1
x67 clknet_2_3__leaf_clk _031_ net30 vgnd vgnd vpwr vpwr _009_ sky130_fd_sc_hd__dfrtn_1
x68 clknet_2_1__leaf_clk _032_ net30 vgnd vgnd vpwr vpwr _010_ sky130_fd_sc_hd__dfrtn_1
x69 clknet_2_1__leaf_clk _033_ net2 vgnd vgnd vpwr vpwr _011_ sky130_fd_sc_hd__dfrtn_1
x70 clknet_2_0__leaf_clk _034_ net2 vgnd vgnd vpwr vpwr _012_ sky130_fd_sc_hd__dfrtn_1
x71 clknet_2_0__leaf_clk _035_ net2 vgnd vgnd vpwr vpwr _013_ sky130_fd_sc_hd__dfrtn_1
x72 clknet_2_2__leaf_clk _036_ net2 vgnd vgnd vpwr vpwr net9 sky130_fd_sc_hd__dfrtn_1
x73 clknet_2_3__leaf_clk _023_ net30 vgnd vgnd vpwr vpwr _002_ sky130_fd_sc_hd__dfrtn_1
x74 clknet_2_3__leaf_clk _024_ net30 vgnd vgnd vpwr vpwr _003_ sky130_fd_sc_hd__dfrtn_1
x75 clknet_2_1__leaf_clk _025_ net30 vgnd vgnd vpwr vpwr _004_ sky130_fd_sc_hd__dfrtn_1
x76 clknet_2_1__leaf_clk _026_ net2 vgnd vgnd vpwr vpwr _005_ sky130_fd_sc_hd__dfrtn_1
x77 clknet_2_0__leaf_clk _027_ net2 vgnd vgnd vpwr vpwr _006_ sky130_fd_sc_hd__dfrtn_1
x78 clknet_2_2__leaf_clk _028_ net2 vgnd vgnd vpwr vpwr _007_ sky130_fd_sc_hd__dfrtn_1
x79 clknet_2_2__leaf_clk _029_ net30 vgnd vgnd vpwr vpwr net16 sky130_fd_sc_hd__dfrtn_1
x80 clknet_2_2__leaf_clk _022_ net30 vgnd vgnd vpwr vpwr net17 sky130_fd_sc_hd__dfrtn_1
x81 clknet_2_3__leaf_clk _021_ net30 vgnd vgnd vpwr vpwr net18 sky130_fd_sc_hd__dfrtn_1
x82 clknet_2_3__leaf_clk _020_ net30 vgnd vgnd vpwr vpwr net19 sky130_fd_sc_hd__dfrtn_1
x83 clknet_2_3__leaf_clk _019_ net30 vgnd vgnd vpwr vpwr net20 sky130_fd_sc_hd__dfrtn_1
x84 clknet_2_1__leaf_clk _018_ net30 vgnd vgnd vpwr vpwr net21 sky130_fd_sc_hd__dfrtn_1
x85 clknet_2_0__leaf_clk _017_ net2 vgnd vgnd vpwr vpwr net22 sky130_fd_sc_hd__dfrtn_1
x86 clknet_2_2__leaf_clk _016_ net30 vgnd vgnd vpwr vpwr net23 sky130_fd_sc_hd__dfrtn_1
x87 clknet_2_2__leaf_clk _037_ net30 vgnd vgnd vpwr vpwr net24 sky130_fd_sc_hd__dfrtn_1
x88 cmp vgnd vgnd vpwr vpwr net1 sky130_fd_sc_hd__buf_2
x89 rst_n vgnd vgnd vpwr vpwr net2 sky130_fd_sc_hd__buf_2
x90 net10 vgnd vgnd vpwr vpwr dacp_b1 sky130_fd_sc_hd__buf_2
x91 net11 vgnd vgnd vpwr vpwr dacp_b2 sky130_fd_sc_hd__buf_2
x92 net12 vgnd vgnd vpwr vpwr dacp_b3 sky130_fd_sc_hd__buf_2
x93 net13 vgnd vgnd vpwr vpwr dacp_b4 sky130_fd_sc_hd__buf_2
x94 net14 vgnd vgnd vpwr vpwr dacp_b5 sky130_fd_sc_hd__buf_2
x95 net15 vgnd vgnd vpwr vpwr dacp_b6 sky130_fd_sc_hd__buf_2
x96 net16 vgnd vgnd vpwr vpwr dacp_b7 sky130_fd_sc_hd__buf_2
x97 net17 vgnd vgnd vpwr vpwr dout0 sky130_fd_sc_hd__buf_2
x98 net18 vgnd vgnd vpwr vpwr dout1 sky130_fd_sc_hd__buf_2
x99 net19 vgnd vgnd vpwr vpwr dout2 sky130_fd_sc_hd__buf_2
x100 net20 vgnd vgnd vpwr vpwr dout3 sky130_fd_sc_hd__buf_2
x101 net21 vgnd vgnd vpwr vpwr dout4 sky130_fd_sc_hd__buf_2
x102 net22 vgnd vgnd vpwr vpwr dout5 sky130_fd_sc_hd__buf_2
x103 net23 vgnd vgnd vpwr vpwr dout6 sky130_fd_sc_hd__buf_2
x104 net24 vgnd vgnd vpwr vpwr dout7 sky130_fd_sc_hd__buf_2
x105 net25 vgnd vgnd vpwr vpwr sample sky130_fd_sc_hd__buf_2
x106 net26 vgnd vgnd vpwr vpwr valid sky130_fd_sc_hd__buf_2
x107 net3 vgnd vgnd vpwr vpwr dacn_b1 sky130_fd_sc_hd__buf_2
x108 net4 vgnd vgnd vpwr vpwr dacn_b2 sky130_fd_sc_hd__buf_2
x109 net5 vgnd vgnd vpwr vpwr dacn_b3 sky130_fd_sc_hd__buf_2
x110 net6 vgnd vgnd vpwr vpwr dacn_b4 sky130_fd_sc_hd__buf_2
x111 net7 vgnd vgnd vpwr vpwr dacn_b5 sky130_fd_sc_hd__buf_2
x112 net8 vgnd vgnd vpwr vpwr dacn_b6 sky130_fd_sc_hd__buf_2
x113 net9 vgnd vgnd vpwr vpwr dacn_b7 sky130_fd_sc_hd__buf_2
x114 st_bit_0 vgnd vgnd vpwr vpwr net29 sky130_fd_sc_hd__buf_2
x115 net2 vgnd vgnd vpwr vpwr net30 sky130_fd_sc_hd__buf_2
x116 clknet_2_0__leaf_clk _014_ net2 vgnd vgnd vpwr vpwr _000_ sky130_fd_sc_hd__dfrtn_1
x117 clknet_2_3__leaf_clk st_bit_1 net30 vgnd vgnd vpwr vpwr st_bit_0 sky130_fd_sc_hd__dfrtn_1
x118 clknet_2_1__leaf_clk st_bit_2 net30 vgnd vgnd vpwr vpwr st_bit_1 sky130_fd_sc_hd__dfrtn_1
x119 clknet_2_1__leaf_clk st_bit_3 net30 vgnd vgnd vpwr vpwr st_bit_2 sky130_fd_sc_hd__dfrtn_1
x120 clknet_2_1__leaf_clk st_bit_4 net30 vgnd vgnd vpwr vpwr st_bit_3 sky130_fd_sc_hd__dfrtn_1
x121 clknet_2_1__leaf_clk st_bit_5 net2 vgnd vgnd vpwr vpwr st_bit_4 sky130_fd_sc_hd__dfrtn_1
x122 clknet_2_0__leaf_clk st_bit_6 net2 vgnd vgnd vpwr vpwr st_bit_5 sky130_fd_sc_hd__dfrtn_1
x123 clknet_2_2__leaf_clk st_bit_7 net2 vgnd vgnd vpwr vpwr st_bit_6 sky130_fd_sc_hd__dfrtn_1
x124 clknet_2_0__leaf_clk st_sample net2 vgnd vgnd vpwr vpwr st_bit_7 sky130_fd_sc_hd__dfrtn_1
x125 clknet_2_0__leaf_clk _015_ net2 vgnd vgnd vpwr vpwr _001_ sky130_fd_sc_hd__dfrtn_1
x126 clknet_2_0__leaf_clk net29 net2 vgnd vgnd vpwr vpwr net26 sky130_fd_sc_hd__dfrtn_1
.ends sar_logic
