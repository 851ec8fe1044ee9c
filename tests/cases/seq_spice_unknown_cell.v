// Gate-level netlist with a cell that the kit lacks, which the SPICE writer must refuse

module kumiko_seq (CLK, D, Q, QB);
  input CLK;
  input D;
  output [1:0] Q;
  output QB;
  wire held;

  sg13g2_dlhq_1 hold_latch (.D(D), .GATE(CLK), .Q(held));
  sg13g2_inv_1 _1_ (.A(held), .Y(Q[1]));
  sg13g2_buf_1 \out[0] (.A(held), .X(Q[0]));
  sg13g2_nand9_1 _2_ (.A(Q[1]), .B(D), .Y(QB));
endmodule
