module sourdine_ctrl (ce,
    clk,
    rd,
    rst_n,
    we,
    wr,
    a,
    addr,
    d,
    din);
 input ce;
 input clk;
 output rd;
 input rst_n;
 input we;
 output wr;
 output [3:0] a;
 input [3:0] addr;
 output [15:0] d;
 input [15:0] din;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire _08_;
 wire _09_;
 wire _10_;
 wire _11_;
 wire _12_;
 wire _13_;
 wire _14_;
 wire _15_;
 wire _16_;
 wire _17_;
 wire _18_;
 wire net9;
 wire net8;
 wire net3;
 wire net4;
 wire net5;
 wire clknet_2_0__leaf_clk;
 wire clknet_0_clk;
 wire clknet_2_1__leaf_clk;
 wire clknet_2_2__leaf_clk;
 wire clknet_2_3__leaf_clk;

 sg13g2_nor2b_1 _20_ (.A(we),
    .B_N(ce),
    .Y(_00_));
 sg13g2_nand2_2 _21_ (.Y(_18_),
    .A(we),
    .B(ce));
 sg13g2_inv_1 _23_ (.Y(_01_),
    .A(net8));
 sg13g2_mux2_1 _24_ (.A0(din[14]),
    .A1(d[14]),
    .S(net8),
    .X(_02_));
 sg13g2_mux2_1 _25_ (.A0(din[13]),
    .A1(d[13]),
    .S(net8),
    .X(_03_));
 sg13g2_mux2_1 _26_ (.A0(din[12]),
    .A1(d[12]),
    .S(net8),
    .X(_04_));
 sg13g2_mux2_1 _27_ (.A0(din[11]),
    .A1(d[11]),
    .S(net8),
    .X(_05_));
 sg13g2_mux2_1 _28_ (.A0(din[10]),
    .A1(d[10]),
    .S(_18_),
    .X(_06_));
 sg13g2_mux2_1 _29_ (.A0(din[9]),
    .A1(d[9]),
    .S(net8),
    .X(_07_));
 sg13g2_mux2_1 _30_ (.A0(din[8]),
    .A1(d[8]),
    .S(_18_),
    .X(_08_));
 sg13g2_mux2_1 _31_ (.A0(din[7]),
    .A1(d[7]),
    .S(net8),
    .X(_09_));
 sg13g2_mux2_1 _32_ (.A0(din[6]),
    .A1(d[6]),
    .S(net8),
    .X(_10_));
 sg13g2_mux2_2 _33_ (.A0(din[5]),
    .A1(d[5]),
    .S(net9),
    .X(_11_));
 sg13g2_mux2_2 _34_ (.A0(din[4]),
    .A1(d[4]),
    .S(net9),
    .X(_12_));
 sg13g2_mux2_2 _35_ (.A0(din[3]),
    .A1(d[3]),
    .S(net9),
    .X(_13_));
 sg13g2_mux2_2 _36_ (.A0(din[2]),
    .A1(d[2]),
    .S(net9),
    .X(_14_));
 sg13g2_mux2_2 _37_ (.A0(din[1]),
    .A1(d[1]),
    .S(net9),
    .X(_15_));
 sg13g2_mux2_2 _38_ (.A0(din[0]),
    .A1(d[0]),
    .S(net9),
    .X(_16_));
 sg13g2_mux2_2 _39_ (.A0(din[15]),
    .A1(d[15]),
    .S(net9),
    .X(_17_));
 sg13g2_dfrbpq_2 \a[0]$_DFF_PN0_  (.RESET_B(net3),
    .D(addr[0]),
    .Q(a[0]),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 \a[1]$_DFF_PN0_  (.RESET_B(net3),
    .D(addr[1]),
    .Q(a[1]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_2 \a[2]$_DFF_PN0_  (.RESET_B(net3),
    .D(addr[2]),
    .Q(a[2]),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_2 \a[3]$_DFF_PN0_  (.RESET_B(net3),
    .D(addr[3]),
    .Q(a[3]),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_buf_4 clkbuf_2_0__f_clk (.X(clknet_2_0__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_2_1__f_clk (.X(clknet_2_1__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_2_2__f_clk (.X(clknet_2_2__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_2_3__f_clk (.X(clknet_2_3__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_2_1__leaf_clk));
 sg13g2_inv_1 clkload1 (.A(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_2 \d[0]$_DFFE_PN0P_  (.RESET_B(net5),
    .D(_16_),
    .Q(d[0]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_2 \d[10]$_DFFE_PN0P_  (.RESET_B(net3),
    .D(_06_),
    .Q(d[10]),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_2 \d[11]$_DFFE_PN0P_  (.RESET_B(net5),
    .D(_05_),
    .Q(d[11]),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_2 \d[12]$_DFFE_PN0P_  (.RESET_B(net4),
    .D(_04_),
    .Q(d[12]),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_2 \d[13]$_DFFE_PN0P_  (.RESET_B(net5),
    .D(_03_),
    .Q(d[13]),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_2 \d[14]$_DFFE_PN0P_  (.RESET_B(net4),
    .D(_02_),
    .Q(d[14]),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_2 \d[15]$_DFFE_PN0P_  (.RESET_B(net5),
    .D(_17_),
    .Q(d[15]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_2 \d[1]$_DFFE_PN0P_  (.RESET_B(net5),
    .D(_15_),
    .Q(d[1]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_2 \d[2]$_DFFE_PN0P_  (.RESET_B(net3),
    .D(_14_),
    .Q(d[2]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_2 \d[3]$_DFFE_PN0P_  (.RESET_B(net3),
    .D(_13_),
    .Q(d[3]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_2 \d[4]$_DFFE_PN0P_  (.RESET_B(net5),
    .D(_12_),
    .Q(d[4]),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_2 \d[5]$_DFFE_PN0P_  (.RESET_B(net5),
    .D(_11_),
    .Q(d[5]),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_2 \d[6]$_DFFE_PN0P_  (.RESET_B(net4),
    .D(_10_),
    .Q(d[6]),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_2 \d[7]$_DFFE_PN0P_  (.RESET_B(net4),
    .D(_09_),
    .Q(d[7]),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_2 \d[8]$_DFFE_PN0P_  (.RESET_B(net4),
    .D(_08_),
    .Q(d[8]),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_2 \d[9]$_DFFE_PN0P_  (.RESET_B(net4),
    .D(_07_),
    .Q(d[9]),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_buf_1 fanout3 (.A(rst_n),
    .X(net3));
 sg13g2_buf_1 fanout4 (.A(net5),
    .X(net4));
 sg13g2_buf_1 fanout5 (.A(rst_n),
    .X(net5));
 sg13g2_buf_2 place8 (.A(_18_),
    .X(net8));
 sg13g2_buf_4 place9 (.X(net9),
    .A(_18_));
 sg13g2_dfrbpq_2 \rd$_DFF_PN0_  (.RESET_B(net3),
    .D(_00_),
    .Q(rd),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_2 \wr$_DFF_PN0_  (.RESET_B(net4),
    .D(_01_),
    .Q(wr),
    .CLK(clknet_2_3__leaf_clk));
endmodule
