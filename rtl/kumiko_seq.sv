// Power-down sequencer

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

  // State codes, each the output word {HDR_N, CLAMP, PRST_N, RAIL_EN, WLS_EN, ISO_N, READY}
  localparam logic [9:0] SLEEP  = 10'b1111_1_0_0_0_0_0;
  localparam logic [9:0] WAKE1  = 10'b1110_1_0_1_0_0_0;
  localparam logic [9:0] ACTIVE = 10'b0000_0_1_1_1_1_1;
  localparam logic [9:0] DRAIN  = 10'b0000_0_1_1_1_1_0;

  // The state register is the output register, so every output comes from its own flop
  // and can't glitch
  (* fsm_encoding = "none" *) logic [9:0] state;
  logic [9:0] next;
  logic       gated_clock;

  assign {HDR_N, CLAMP, PRST_N, RAIL_EN, WLS_EN, ISO_N, READY} = state;

  // Decode the state from the bits that tell it apart
  logic asleep, waking;
  assign asleep = !RAIL_EN;
  assign waking = RAIL_EN && HDR_N[3];

  // Next state
  always_comb begin
    if (asleep)
      next = PD ? SLEEP : WAKE1;
    else if (waking)
      next = PD ? SLEEP : ACTIVE;
    else if (READY)
      next = PD ? DRAIN : ACTIVE;
    else
      next = SLEEP;
  end

  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N)
      state <= SLEEP;
    else
      state <= next;

  // Hold the clock high wherever the next edge can't change the state: asleep with
  // PD high, and active with PD low. The latch is open only inside the high phase of
  // CLK, where the OR output is high anyway, so the gate opens and closes without a
  // runt pulse. PD moving in the low phase reaches the latch at the next rising edge,
  // and the edge after that is the first one the flops see.
  logic hold, hold_latched;
  assign hold = (HDR_N[0] && PD) || (READY && !PD);

  // Stop CLK at the first gate while asleep with PD high, so that no node on VDD
  // toggles. The block term needs the latched hold, so that the latch has taken 1
  // before it closes itself, and PD, so that PD falling reopens it. Blocking only
  // shortens the latch's open window inside the high phase, and the OR gate keeps
  // CLK itself, so the gated clock still rises only with CLK.
  logic clock_enable, clock_in;
  (* keep *) sg13g2_nand3_1 clock_block (.Y(clock_enable), .A(HDR_N[0]), .B(hold_latched), .C(PD));
  (* keep *) sg13g2_and2_1 clock_input (.X(clock_in), .A(CLK), .B(clock_enable));

  // Reset clears the latch, so that the first rising edge after RST_N rises is never
  // swallowed by a hold term left from before the reset. Clearing only lowers the OR
  // gate's B input, so it makes no rising edge.
  (* keep *) sg13g2_dlhrq_1 hold_latch (.Q(hold_latched), .D(hold), .GATE(clock_in), .RESET_B(RST_N));
  (* keep *) sg13g2_or2_1 clock_gate (.X(gated_clock), .A(CLK), .B(hold_latched));

endmodule
