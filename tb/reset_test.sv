// Reset test of the sequencer from unknown registers, RTL or gate-level netlist
`timescale 1ns / 1ps

module reset_case #(
    parameter string NAME = "case",
    parameter int START_PHASE = 3500,  // clock time at t = 0, in ns within the 4 us frame
    parameter int FREEZE_FROM = 0,     // clocks hold their level in [FREEZE_FROM, FREEZE_TO)
    parameter int FREEZE_TO = 0,
    parameter int ASSERT_AT = 10000,
    parameter int RELEASE_AT = 12000,
    parameter int ASSERT2_AT = 0,      // second reset pulse, none when 0
    parameter int RELEASE2_AT = 0,
    parameter int END_AT = 40000
) (
    output int unknown,
    output logic started_unknown,
    output logic done
);

  localparam int SETTLE = 5;
  localparam int WIDTH = 21;

  logic phi1, phi2, rst_n;
  logic fb1, fb2, sn, eh, dz, drive, sel, tra, trb;
  logic [3:0] trk, smpa, smpb;
  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] flagged;
  int clock_time;

  sequencer dut (.*);

  assign outputs = {fb1, fb2, sn, eh, dz, drive, trk, sel, tra, trb, smpa, smpb};

  function automatic string output_name(int bit_index);
    string names[WIDTH] = '{"fb1", "fb2", "sn", "eh", "dz", "drive",
                            "trk[3]", "trk[2]", "trk[1]", "trk[0]", "sel", "tra", "trb",
                            "smpa[3]", "smpa[2]", "smpa[1]", "smpa[0]",
                            "smpb[3]", "smpb[2]", "smpb[1]", "smpb[0]"};
    return names[WIDTH - 1 - bit_index];
  endfunction

  // clocks, which stop at their level while frozen
  assign phi1 = (clock_time % 4000) < 1000;
  assign phi2 = (clock_time % 4000) >= 2000 && (clock_time % 4000) < 3000;

  initial begin
    clock_time = START_PHASE;
    forever begin
      #1;
      if (!($time >= FREEZE_FROM && $time < FREEZE_TO)) clock_time++;
    end
  end

  // reset pulses
  initial begin
    rst_n = 1'b1;
    #(ASSERT_AT) rst_n = 1'b0;
    #(RELEASE_AT - ASSERT_AT) rst_n = 1'b1;
    if (ASSERT2_AT > 0) begin
      #(ASSERT2_AT - RELEASE_AT) rst_n = 1'b0;
      #(RELEASE2_AT - ASSERT2_AT) rst_n = 1'b1;
    end
  end

  // Outputs are sampled half-way between the 1 ns clock steps, so zero-delay
  // races inside one time step are never mistaken for an unknown level.
  initial begin
    unknown = 0;
    started_unknown = 1'b0;
    flagged = '0;
    done = 1'b0;
    #0.5;
    while ($time < END_AT) begin
      if ($time < ASSERT_AT) begin
        if ($isunknown(outputs)) started_unknown = 1'b1;
      end else if ($time >= ASSERT_AT + SETTLE && $isunknown(outputs)) begin
        for (int i = 0; i < WIDTH; i++) begin
          if ($isunknown(outputs[i]) && !flagged[i]) begin
            flagged[i] = 1'b1;
            unknown++;
            $display("unknown output: case %s, %s = %b at %0t ns", NAME, output_name(i),
                     outputs[i], $time / 1000);
          end
        end
      end
      #1;
    end
    done = 1'b1;
  end

endmodule

module reset_test;

  localparam int CASES = 11;

  int unknown[CASES];
  logic started_unknown[CASES];
  logic done[CASES];

  // clocks stopped, both low, then started after the release
  reset_case #(.NAME("stopped_low"), .START_PHASE(3500), .FREEZE_FROM(0), .FREEZE_TO(20000),
               .ASSERT_AT(2000), .RELEASE_AT(6000), .END_AT(60000))
      case0 (unknown[0], started_unknown[0], done[0]);

  // clocks stopped in T1 and in T3, reset asserted and released while stopped
  reset_case #(.NAME("stopped_in_t1"), .START_PHASE(500), .FREEZE_FROM(0), .FREEZE_TO(20000),
               .ASSERT_AT(2000), .RELEASE_AT(6000), .END_AT(60000))
      case1 (unknown[1], started_unknown[1], done[1]);
  reset_case #(.NAME("stopped_in_t3"), .START_PHASE(2500), .FREEZE_FROM(0), .FREEZE_TO(20000),
               .ASSERT_AT(2000), .RELEASE_AT(6000), .END_AT(60000))
      case2 (unknown[2], started_unknown[2], done[2]);

  // clocks running, reset mid-phase
  reset_case #(.NAME("t1_to_t3"), .START_PHASE(0), .ASSERT_AT(8500), .RELEASE_AT(14500),
               .END_AT(50000))
      case3 (unknown[3], started_unknown[3], done[3]);
  reset_case #(.NAME("t2_to_t4"), .START_PHASE(0), .ASSERT_AT(9500), .RELEASE_AT(15500),
               .END_AT(50000))
      case4 (unknown[4], started_unknown[4], done[4]);

  // reset edges on clock edges
  reset_case #(.NAME("assert_at_phi1_rise"), .START_PHASE(0), .ASSERT_AT(8000), .RELEASE_AT(9500),
               .END_AT(50000))
      case5 (unknown[5], started_unknown[5], done[5]);
  reset_case #(.NAME("release_at_phi2_rise"), .START_PHASE(0), .ASSERT_AT(8700), .RELEASE_AT(10000),
               .END_AT(50000))
      case6 (unknown[6], started_unknown[6], done[6]);
  reset_case #(.NAME("release_at_phi1_rise"), .START_PHASE(0), .ASSERT_AT(8700), .RELEASE_AT(12000),
               .END_AT(50000))
      case7 (unknown[7], started_unknown[7], done[7]);

  // a 2 ns pulse in T2
  reset_case #(.NAME("short_pulse"), .START_PHASE(0), .ASSERT_AT(9300), .RELEASE_AT(9302),
               .END_AT(50000))
      case8 (unknown[8], started_unknown[8], done[8]);

  // clocks stop in T2 after running from unknown, reset while stopped, clocks resume
  reset_case #(.NAME("stopped_after_running"), .START_PHASE(0), .FREEZE_FROM(9500),
               .FREEZE_TO(30000), .ASSERT_AT(12000), .RELEASE_AT(20000), .END_AT(70000))
      case9 (unknown[9], started_unknown[9], done[9]);

  // late reset after frames from unknown, then a second reset in T3
  reset_case #(.NAME("late_and_again"), .START_PHASE(0), .ASSERT_AT(20200), .RELEASE_AT(22600),
               .ASSERT2_AT(34500), .RELEASE2_AT(37100), .END_AT(70000))
      case10 (unknown[10], started_unknown[10], done[10]);

  initial begin
    int total;
    int unstarted;
    for (int i = 0; i < CASES; i++) wait (done[i]);
    total = 0;
    unstarted = 0;
    for (int i = 0; i < CASES; i++) begin
      total += unknown[i];
      if (!started_unknown[i]) begin
        unstarted++;
        $display("case %0d had no unknown output before its reset", i);
      end
    end
    $display("cases = %0d", CASES);
    $display("cases_not_from_unknown = %0d", unstarted);
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
