// Sequencer with a syntax error, which the Icarus benches must refuse

module kumiko_seq (
  input  logic       CLK,
  input  logic       PD,
  input  logic       RST_N,
  output logic [3:0] HDR_N,
  output logic       CLAMP,
  output logic       PRST_N,
  output logic       RAIL_EN,
  output logic       WLS_EN,
  output logic       ISO_N,
  output logic       READY
);

  assign {HDR_N, CLAMP, PRST_N, RAIL_EN, WLS_EN, ISO_N, READY} = 10'b1111_1_0_0_0_0_0

endmodule
