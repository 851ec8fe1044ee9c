// Sequencer reset test

`timescale 1ns/10ps

module seq_reset;

  localparam logic [9:0] SLEEP  = 10'b1111_1_0_0_0_0_0;
  localparam logic [9:0] WAKE1  = 10'b1110_1_0_1_0_0_0;
  localparam logic [9:0] ACTIVE = 10'b0000_0_1_1_1_1_1;
  localparam logic [9:0] DRAIN  = 10'b0000_0_1_1_1_1_0;

  // Copies 0 to 3 start from power-up, copy 4 walks the states
  localparam int COPIES = 5;
  localparam int WALKER = 4;
  localparam int CASES = 4 + 8;

  logic CLK = 0;
  logic [COPIES-1:0] PD = '1;
  logic [COPIES-1:0] RST_N = '1;
  wire [10*COPIES-1:0] words;

  for (genvar copy = 0; copy < COPIES; copy++) begin : copies
    kumiko_seq dut (
      .CLK(CLK), .PD(PD[copy]), .RST_N(RST_N[copy]),
      .HDR_N(words[10*copy+6 +: 4]), .CLAMP(words[10*copy+5]), .PRST_N(words[10*copy+4]),
      .RAIL_EN(words[10*copy+3]), .WLS_EN(words[10*copy+2]), .ISO_N(words[10*copy+1]),
      .READY(words[10*copy])
    );
  end

  always #5 CLK = !CLK;

  // Which case each copy is in, and which output of which case went unknown
  integer case_of [0:COPIES-1];
  string case_name [0:CASES-1];
  logic [9:0] unknown [0:CASES-1];
  integer unknown_outputs = 0;
  logic walk_failed = 0;

  function automatic string output_name(input int bit_index);
    case (bit_index)
      9: return "HDR_N[3]";
      8: return "HDR_N[2]";
      7: return "HDR_N[1]";
      6: return "HDR_N[0]";
      5: return "CLAMP";
      4: return "PRST_N";
      3: return "RAIL_EN";
      2: return "WLS_EN";
      1: return "ISO_N";
      default: return "READY";
    endcase
  endfunction

  // Look at every checked copy between the nanosecond marks
  initial begin
    #0.25;
    forever begin
      for (int copy = 0; copy < COPIES; copy++)
        if (case_of[copy] >= 0)
          for (int bit_index = 0; bit_index < 10; bit_index++)
            if (words[10*copy+bit_index] !== 1'b0 && words[10*copy+bit_index] !== 1'b1
                && !unknown[case_of[copy]][bit_index]) begin
              unknown[case_of[copy]][bit_index] = 1;
              unknown_outputs++;
              $display("UNKNOWN %0.2f ns: %s is %b in case '%s'", $realtime, output_name(bit_index),
                       words[10*copy+bit_index], case_name[case_of[copy]]);
            end
      #0.5;
    end
  end

  function automatic string state_name(input logic [9:0] state);
    case (state)
      SLEEP: return "SLEEP";
      WAKE1: return "WAKE1";
      ACTIVE: return "ACTIVE";
      DRAIN: return "DRAIN";
      default: return $sformatf("%b", state);
    endcase
  endfunction

  // Walk from a fresh reset to a state, two nanoseconds after the edge that enters it
  task automatic reach(input logic [9:0] state);
    @(posedge CLK) #2;
    PD[WALKER] = 1;
    RST_N[WALKER] = 0;
    #1 RST_N[WALKER] = 1;
    repeat (2) @(posedge CLK);
    #2;
    if (state != SLEEP) begin
      PD[WALKER] = 0;
      @(posedge CLK) #2;
      if (state != WAKE1) begin
        @(posedge CLK) #2;
        if (state != ACTIVE) begin
          PD[WALKER] = 1;
          @(posedge CLK) #2;
        end
      end
    end
    if (words[10*WALKER +: 10] !== state) begin
      $display("seq_reset: error: the walk to %s ended in %s", state_name(state),
               state_name(words[10*WALKER +: 10]));
      walk_failed = 1;
    end
  endtask

  initial begin
    logic [9:0] states [0:3];
    integer index;
    states = '{SLEEP, WAKE1, ACTIVE, DRAIN};
    for (int copy = 0; copy < COPIES; copy++)
      case_of[copy] = -1;
    for (index = 0; index < CASES; index++)
      unknown[index] = 0;

    // Power-up with every register unknown, reset in either clock phase with PD low or high
    $display("seq_reset: reset from power-up");
    for (int copy = 0; copy < 4; copy++) begin
      PD[copy] = copy[0];
      if (copy >= 2)
        case_name[copy] = $sformatf("power-up, CLK high, PD %0d", copy[0]);
      else
        case_name[copy] = $sformatf("power-up, CLK low, PD %0d", copy[0]);
    end
    PD[WALKER] = 1;

    // the low-phase copies are reset before the first clock edge, the others just after it
    #2;
    for (int copy = 0; copy < 2; copy++) begin
      RST_N[copy] = 0;
      case_of[copy] = copy;
    end
    #5;
    for (int copy = 2; copy < 4; copy++) begin
      RST_N[copy] = 0;
      case_of[copy] = copy;
    end
    RST_N[WALKER] = 0;
    #36 RST_N = '1;
    #40;
    for (int copy = 0; copy < 4; copy++)
      case_of[copy] = -1;

    // Reset entered from every state, in either clock phase
    for (index = 0; index < 4; index++)
      for (int phase = 0; phase < 2; phase++) begin
        if (phase)
          case_name[4 + 2*index + phase] = $sformatf("reset in %s, CLK high", state_name(states[index]));
        else
          case_name[4 + 2*index + phase] = $sformatf("reset in %s, CLK low", state_name(states[index]));
        $display("seq_reset: %s", case_name[4 + 2*index + phase]);
        reach(states[index]);
        if (!phase)
          @(negedge CLK) #2;
        RST_N[WALKER] = 0;
        case_of[WALKER] = 4 + 2*index + phase;
        repeat (2) @(posedge CLK);
        #3 RST_N[WALKER] = 1;
        repeat (3) @(posedge CLK);
        #1 case_of[WALKER] = -1;
      end

    if (walk_failed)
      $display("seq_reset: error: not every state was reached, so no figure is printed");
    else
      $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
