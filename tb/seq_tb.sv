// Sequencer self-checking bench

`timescale 1ns/10ps

module seq_tb;

  // State words of the architecture table, {HDR_N, CLAMP, PRST_N, RAIL_EN, WLS_EN, ISO_N, READY}
  localparam logic [9:0] SLEEP  = 10'b1111_1_0_0_0_0_0;
  localparam logic [9:0] WAKE1  = 10'b1110_1_0_1_0_0_0;
  localparam logic [9:0] ACTIVE = 10'b0000_0_1_1_1_1_1;
  localparam logic [9:0] DRAIN  = 10'b0000_0_1_1_1_1_0;

  localparam int SOAK_CYCLES = 6000;
  localparam int SEED = 20240611;
  localparam int PRINT_LIMIT = 40;

  logic CLK = 0;
  logic PD = 1;
  logic RST_N = 0;
  wire [3:0] HDR_N;
  wire CLAMP, PRST_N, RAIL_EN, WLS_EN, ISO_N, READY;
  wire [9:0] word = {HDR_N, CLAMP, PRST_N, RAIL_EN, WLS_EN, ISO_N, READY};

  kumiko_seq dut (
    .CLK(CLK), .PD(PD), .RST_N(RST_N), .HDR_N(HDR_N), .CLAMP(CLAMP), .PRST_N(PRST_N),
    .RAIL_EN(RAIL_EN), .WLS_EN(WLS_EN), .ISO_N(ISO_N), .READY(READY)
  );

  integer failures = 0;
  integer seed = SEED;

  // Expected state and clock gate
  logic [9:0] model = SLEEP;
  logic model_hold = 1'bx;
  logic gate_known = 0;
  logic edge_expected = 0;
  logic edge_pending = 0;

  // Edge and access records
  realtime rise_time = -1.0, fall_time = -1.0, reset_time = -1.0, access_start = -1.0;
  integer gated_rises = 0, rises_before = 0;
  logic access_open = 0;
  logic access_in_drain = 0;
  logic sleep_held = 0;
  integer accesses = 0, drain_accesses = 0, quiet_rises = 0;

  // Coverage bins
  integer arcs [0:3][0:1];
  integer held [0:3];
  integer pd_moves [0:3][0:1][0:1];
  integer resets [0:3][0:1];
  integer releases [0:1][0:1];

  function automatic string state_name(input logic [9:0] state);
    case (state)
      SLEEP: return "SLEEP";
      WAKE1: return "WAKE1";
      ACTIVE: return "ACTIVE";
      DRAIN: return "DRAIN";
      default: return $sformatf("%b", state);
    endcase
  endfunction

  function automatic int state_index(input logic [9:0] state);
    case (state)
      SLEEP: return 0;
      WAKE1: return 1;
      ACTIVE: return 2;
      default: return 3;
    endcase
  endfunction

  function automatic logic [9:0] successor(input logic [9:0] state, input logic pd);
    case (state)
      SLEEP: return pd ? SLEEP : WAKE1;
      WAKE1: return pd ? SLEEP : ACTIVE;
      ACTIVE: return pd ? DRAIN : ACTIVE;
      default: return SLEEP;
    endcase
  endfunction

  function automatic logic holding(input logic [9:0] state, input logic pd);
    return (state == SLEEP && pd) || (state == ACTIVE && !pd);
  endfunction

  task automatic fail(input string text);
    failures++;
    if (failures <= PRINT_LIMIT)
      $display("FAIL %0.1f ns: %s", $realtime, text);
  endtask

  task automatic expect_state(input logic [9:0] state, input string where);
    if (word !== state)
      fail($sformatf("%s: state %s, expected %s", where, state_name(word), state_name(state)));
  endtask

  // Check that the gated clock moves only at CLK edges
  always @(posedge dut.gated_clock)
    if (gate_known) begin
      gated_rises++;
      if ($realtime != rise_time)
        fail("false rising edge on the gated clock while CLK is steady");
    end

  // Clearing the latch may lower the gated clock at reset, but nothing else may
  always @(negedge dut.gated_clock)
    if (gate_known && $realtime != fall_time && $realtime != reset_time)
      fail("runt: the gated clock fell while CLK is steady");

  // Asleep with PD high, CLK must stop at the first gate
  always @(dut.clock_in or dut.gated_clock)
    if (sleep_held)
      fail($sformatf("clock_in %b, gated clock %b toggled asleep with PD high", dut.clock_in, dut.gated_clock));

  // Check that the outputs move only at a CLK rising edge or at reset
  always @(word)
    if (gate_known && $realtime != rise_time && $realtime != reset_time)
      fail($sformatf("outputs changed to %s away from a clock edge", state_name(word)));

  // Compare with the expected state in the middle of every tick
  task automatic compare();
    if ((^word) === 1'bx)
      fail($sformatf("unknown output %b", word));
    else if (word !== model)
      fail($sformatf("state %s, expected %s", state_name(word), state_name(model)));

    if (CLK && dut.gated_clock !== 1'b1)
      fail("gated clock not high while CLK is high");
    if (!CLK && gate_known && dut.gated_clock !== model_hold)
      fail($sformatf("gated clock %b in the low phase, expected %b", dut.gated_clock, model_hold));

    if (edge_pending) begin
      edge_pending = 0;
      if (edge_expected && gated_rises == rises_before)
        fail("the state clock missed an edge");
      if (!edge_expected && gated_rises != rises_before)
        fail("the state clock passed an edge that the gate holds");
    end

    // Every output but READY must stay on while an access runs
    if (access_open && word[9:1] !== ACTIVE[9:1])
      fail($sformatf("periphery turned off during an access (%s)", state_name(word)));
  endtask

  task automatic clock_fall();
    // the latch closes on the hold term, or stays cleared while RST_N is low
    model_hold = RST_N && holding(model, PD);
    sleep_held = model_hold && model == SLEEP;
    gate_known = 1;
    fall_time = $realtime;
    CLK = 0;
  endtask

  task automatic clock_rise();
    logic ready_before;
    logic [9:0] previous;

    // close the access of the cycle that ends here, and open one if READY allows
    ready_before = READY;
    if (access_open) begin
      accesses++;
      if (access_in_drain)
        drain_accesses++;
    end
    else if (RST_N && ready_before === 1'b1)
      access_start = $realtime;
    access_open = RST_N && ready_before === 1'b1;

    if (sleep_held)
      quiet_rises++;
    previous = model;
    edge_expected = RST_N && gate_known && !model_hold;
    if (RST_N && gate_known) begin
      if (model_hold)
        held[state_index(model)]++;
      else begin
        arcs[state_index(model)][PD]++;
        model = successor(model, PD);
      end
    end
    access_in_drain = access_open && model == DRAIN && previous == ACTIVE;

    edge_pending = RST_N && gate_known;
    rises_before = gated_rises;
    rise_time = $realtime;
    CLK = 1;
  endtask

  task automatic move_pd(input logic level);
    if (level !== PD && RST_N && gate_known)
      pd_moves[state_index(model)][level][CLK]++;
    if (level !== PD)
      sleep_held = 0;
    PD = level;
  endtask

  // RST_N clears the state flops and the clock-gate latch
  task automatic assert_reset();
    if (RST_N && gate_known)
      resets[state_index(model)][CLK]++;
    reset_time = $realtime;
    access_open = 0;
    sleep_held = 0;
    model = SLEEP;
    model_hold = 0;
    RST_N = 0;
  endtask

  task automatic release_reset();
    if (!RST_N && gate_known)
      releases[PD][CLK]++;
    RST_N = 1;
  endtask

  // One clock period, from half a nanosecond after a rising edge to half a
  // nanosecond after the next. Inputs move at whole nanoseconds away from the
  // edges (5 falls, 10 rises), and -1 leaves an event out.
  task automatic cycle(input int pd_at = -1, input logic pd_level = 0, input int pd_back = -1,
                       input int reset_at = -1, input int release_at = -1);
    for (int tick = 1; tick <= 10; tick++) begin
      #0.5;
      if (tick == 5)
        clock_fall();
      else if (tick == 10)
        clock_rise();
      else begin
        if (tick == pd_at)
          move_pd(pd_level);
        if (tick == pd_back)
          move_pd(!pd_level);
        if (tick == reset_at)
          assert_reset();
        if (tick == release_at)
          release_reset();
      end
      #0.5 compare();
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) cycle();
  endtask

  // Reset with PD high, release, and settle asleep
  task automatic restart();
    if (RST_N)
      cycle(.pd_at(2), .pd_level(1), .reset_at(3));
    else
      cycle(.pd_at(2), .pd_level(1));
    cycle(.release_at(3));
    cycles(2);
  endtask

  // Walk from SLEEP to a state, arriving just after the edge that enters it
  task automatic reach(input logic [9:0] state);
    restart();
    if (state == SLEEP)
      return;
    cycle(.pd_at(2), .pd_level(0));
    if (state == WAKE1)
      return;
    cycle();
    if (state == ACTIVE)
      return;
    cycle(.pd_at(2), .pd_level(1));
  endtask

  task automatic count_gated_edges(input int count, input string where);
    integer first;
    first = gated_rises;
    cycles(count);
    if (gated_rises != first)
      fail($sformatf("%s: %0d state clock edges while the gate should hold", where, gated_rises - first));
  endtask

  // A wake-up from its first edge E1: READY at E2, the first access taken at E3
  task automatic expect_wake(input string where);
    realtime first_edge;
    first_edge = rise_time;
    expect_state(WAKE1, $sformatf("E1 %s", where));
    cycle();
    expect_state(ACTIVE, $sformatf("E2 %s", where));
    if (rise_time - first_edge != 10.0)
      fail($sformatf("%s: READY %0.1f ns after E1, expected 10", where, rise_time - first_edge));
    cycle();
    if (!access_open || access_start != first_edge + 20.0)
      fail($sformatf("%s: first access at %0.1f ns, expected E3 at %0.1f ns", where, access_start,
                     first_edge + 20.0));
  endtask

  // Directed cases
  task automatic directed();
    integer phase;
    logic [9:0] states [0:3];
    integer reset_ticks [0:4], release_ticks [0:4];
    string reset_names [0:4];

    $display("seq_tb: reset and hold in SLEEP");
    cycles(2);
    expect_state(SLEEP, "reset");
    cycle(.release_at(3));
    count_gated_edges(5, "SLEEP with PD high");
    expect_state(SLEEP, "SLEEP with PD high");

    $display("seq_tb: wake-up with PD falling while CLK is high");
    cycle(.pd_at(2), .pd_level(0));
    expect_wake("with PD falling while CLK is high");
    count_gated_edges(5, "ACTIVE with PD low");
    expect_state(ACTIVE, "ACTIVE with PD low");

    $display("seq_tb: power-down with PD rising while CLK is high");
    cycle(.pd_at(2), .pd_level(1));
    expect_state(DRAIN, "DRAIN");
    cycle();
    expect_state(SLEEP, "after DRAIN");
    count_gated_edges(5, "SLEEP after DRAIN");

    $display("seq_tb: wake-up with PD falling while CLK is low");
    cycle(.pd_at(7), .pd_level(0));
    expect_state(SLEEP, "first edge after PD fell in the low phase");
    cycle();
    expect_wake("one cycle late");

    $display("seq_tb: power-down with PD rising while CLK is low");
    cycles(2);
    cycle(.pd_at(7), .pd_level(1));
    expect_state(ACTIVE, "first edge after PD rose in the low phase");
    cycle();
    expect_state(DRAIN, "DRAIN one cycle late");
    cycle();
    expect_state(SLEEP, "SLEEP one cycle late");

    $display("seq_tb: PD pulses that the gate must ignore or pass");
    cycle(.pd_at(6), .pd_level(0), .pd_back(8));
    expect_state(SLEEP, "PD low pulse in the low phase of SLEEP");
    cycle(.pd_at(2), .pd_level(0), .pd_back(4));
    expect_state(SLEEP, "PD low pulse in the high phase of SLEEP");
    cycle(.pd_at(2), .pd_level(0), .pd_back(7));
    expect_state(SLEEP, "PD low across the falling edge of SLEEP");
    count_gated_edges(2, "SLEEP after PD pulses");
    reach(ACTIVE);
    cycle(.pd_at(6), .pd_level(1), .pd_back(8));
    expect_state(ACTIVE, "PD high pulse in the low phase of ACTIVE");
    cycle(.pd_at(2), .pd_level(1), .pd_back(4));
    expect_state(ACTIVE, "PD high pulse in the high phase of ACTIVE");
    cycle(.pd_at(2), .pd_level(1), .pd_back(7));
    expect_state(ACTIVE, "PD high across the falling edge of ACTIVE");
    count_gated_edges(2, "ACTIVE after PD pulses");

    $display("seq_tb: wake-up abandoned");
    reach(WAKE1);
    cycle(.pd_at(2), .pd_level(1));
    expect_state(SLEEP, "PD rising in the high phase of WAKE1");
    reach(WAKE1);
    cycle(.pd_at(7), .pd_level(1));
    expect_state(SLEEP, "PD rising in the low phase of WAKE1");
    reach(WAKE1);
    cycle(.pd_at(7), .pd_level(1), .pd_back(9));
    expect_state(ACTIVE, "PD high pulse in the low phase of WAKE1");

    $display("seq_tb: DRAIN left with PD low");
    reach(DRAIN);
    cycle(.pd_at(2), .pd_level(0));
    expect_state(SLEEP, "DRAIN with PD low");
    cycle();
    expect_wake("from SLEEP entered with PD low");

    $display("seq_tb: reset in every state, in both clock phases");
    states = '{SLEEP, WAKE1, ACTIVE, DRAIN};
    for (int index = 0; index < 4; index++)
      for (phase = 0; phase < 2; phase++) begin
        reach(states[index]);
        cycle(.reset_at(phase ? 2 : 7));
        expect_state(SLEEP, $sformatf("reset in %s", state_name(states[index])));
        cycle(.pd_at(1), .pd_level(1), .release_at(3));
        count_gated_edges(2, $sformatf("SLEEP after reset in %s", state_name(states[index])));
      end

    // Ticks of RST_N falling and rising; a release tick below the reset tick is in the next cycle
    reset_ticks = '{2, 2, 6, 7, 7};
    release_ticks = '{4, 7, 8, 3, 7};
    reset_names = '{"high to high", "high to low", "within one low phase", "low to the next high",
                     "low to the next low"};

    $display("seq_tb: release of RST_N with PD low in every phase, E1 at the first rising edge");
    for (int index = 0; index < 4; index++)
      for (int timing = 0; timing < 5; timing++) begin
        reach(states[index]);
        if (release_ticks[timing] > reset_ticks[timing])
          cycle(.pd_at(1), .pd_level(0), .reset_at(reset_ticks[timing]), .release_at(release_ticks[timing]));
        else begin
          cycle(.pd_at(1), .pd_level(0), .reset_at(reset_ticks[timing]));
          cycle(.release_at(release_ticks[timing]));
        end
        expect_wake($sformatf("after reset in %s, %s", state_name(states[index]), reset_names[timing]));
      end
  endtask

  // Random PD and reset moves, fixed seed
  task automatic soak();
    integer draw, pd_at, pd_back, reset_at, release_at, offsets [0:7];
    logic reset_pending;
    offsets = '{1, 2, 3, 4, 6, 7, 8, 9};
    reset_pending = 0;

    $display("seq_tb: %0d cycles of random PD and reset, seed %0d", SOAK_CYCLES, SEED);
    for (int count = 0; count < SOAK_CYCLES; count++) begin
      pd_at = -1;
      pd_back = -1;
      reset_at = -1;
      release_at = -1;

      // move PD in about a third of the cycles, and pulse it in some
      draw = $unsigned($random(seed)) % 100;
      if (draw < 35)
        pd_at = offsets[$unsigned($random(seed)) % 8];
      if (draw < 8 && pd_at < 8)
        pd_back = pd_at + 1 + $unsigned($random(seed)) % (9 - pd_at);
      if (pd_back == 5)
        pd_back = 6;

      // assert reset now and then, and release it in the next cycle
      if (reset_pending) begin
        release_at = offsets[$unsigned($random(seed)) % 8];
        reset_pending = 0;
      end
      else if ($unsigned($random(seed)) % 100 < 3) begin
        reset_at = offsets[$unsigned($random(seed)) % 8];
        reset_pending = 1;
      end

      cycle(.pd_at(pd_at), .pd_level(!PD), .pd_back(pd_back), .reset_at(reset_at), .release_at(release_at));
    end
  endtask

  // Every bin of the coverage must be hit
  task automatic check_coverage();
    logic [9:0] states [0:3];
    integer missing;
    states = '{SLEEP, WAKE1, ACTIVE, DRAIN};
    missing = 0;
    for (int index = 0; index < 4; index++) begin
      for (int level = 0; level < 2; level++) begin
        if (arcs[index][level] == 0) begin
          fail($sformatf("not covered: edge seen in %s with PD %0d", state_name(states[index]), level));
          missing++;
        end
        if (resets[index][level] == 0) begin
          fail($sformatf("not covered: reset in %s with CLK %0d", state_name(states[index]), level));
          missing++;
        end
        for (int phase = 0; phase < 2; phase++)
          if (pd_moves[index][level][phase] == 0) begin
            fail($sformatf("not covered: PD moving to %0d in %s with CLK %0d", level,
                           state_name(states[index]), phase));
            missing++;
          end
      end
    end
    for (int level = 0; level < 2; level++)
      for (int phase = 0; phase < 2; phase++)
        if (releases[level][phase] == 0) begin
          fail($sformatf("not covered: RST_N released with PD %0d and CLK %0d", level, phase));
          missing++;
        end
    if (held[0] == 0 || held[2] == 0 || quiet_rises == 0) begin
      fail("not covered: edges held in SLEEP and in ACTIVE, and CLK stopped at the first gate");
      missing++;
    end
    if (drain_accesses == 0) begin
      fail("not covered: an access completed in DRAIN");
      missing++;
    end
    $display("seq_tb: coverage %0d bins missing, %0d accesses, %0d of them in DRAIN, %0d and %0d edges held in SLEEP and ACTIVE, %0d CLK edges stopped at the first gate",
             missing, accesses, drain_accesses, held[0], held[2], quiet_rises);
  endtask

  initial begin
    for (int index = 0; index < 4; index++) begin
      held[index] = 0;
      for (int level = 0; level < 2; level++) begin
        arcs[index][level] = 0;
        resets[index][level] = 0;
        for (int phase = 0; phase < 2; phase++)
          pd_moves[index][level][phase] = 0;
      end
    end
    for (int level = 0; level < 2; level++)
      for (int phase = 0; phase < 2; phase++)
        releases[level][phase] = 0;

    // power up in reset with PD high; the first rising edge starts the cycles
    reset_time = 0.0;
    #1 clock_rise();
    #0.5 compare();
    directed();
    soak();
    check_coverage();

    if (failures > PRINT_LIMIT)
      $display("seq_tb: %0d more failures not printed", failures - PRINT_LIMIT);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
