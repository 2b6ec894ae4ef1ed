// 4-word by 4-bit register file: one write port on CLK, one combinational read port.
module rf4x4 (CLK, WEN, WA, WD, RA, RD);
  input CLK;
  input WEN;
  input [1:0] WA;
  input [3:0] WD;
  input [1:0] RA;
  output [3:0] RD;

  // WRITE DATA: registered on the edge that opens WE, held until the next one
  reg [3:0] wd_q;
  always @(posedge CLK) wd_q <= WD;

  // WRITE ENABLES: a kit clock gate a word latches its enable while CLK is low,
  // so WE is high for the high phase only and closes half a period before wd_q moves
  wire [3:0] en = {4{~WEN}} & (4'b0001 << WA);
  wire [3:0] we;
  sg13g2_lgcp_1 cg0 (.CLK(CLK), .GATE(en[0]), .GCLK(we[0]));
  sg13g2_lgcp_1 cg1 (.CLK(CLK), .GATE(en[1]), .GCLK(we[1]));
  sg13g2_lgcp_1 cg2 (.CLK(CLK), .GATE(en[2]), .GCLK(we[2]));
  sg13g2_lgcp_1 cg3 (.CLK(CLK), .GATE(en[3]), .GCLK(we[3]));

  // READ: the low address bit selects a word in each bank, the high bit the bank
  wire [1:0] rs = {RA[0], ~RA[0]};
  wire [3:0] rbl;
  wire [3:0] sd;
  rf_array_4x4 array (.we(we), .wd(wd_q), .rs(rs), .rbl(rbl), .sd(sd));
  assign RD = RA[1] ? sd : rbl;
endmodule
