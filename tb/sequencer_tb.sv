// Self-checking testbench of the sequencer around the real-number model
`timescale 1ns / 1ps

module sequencer_tb;

  localparam int PHASE = 1000;
  localparam int FRAMES = 6;
  localparam int FIRST_CHECKED_FRAME = 3;
  localparam int SETTLE = 5;
  localparam real SENSITIVITY = 62.5e-3 / 1e-12;
  localparam real TOLERANCE = 10e-6;
  localparam int RUNS = 5;
  localparam int RULES = 9;

  real cx_values[RUNS] = '{0.0, 0.5e-12, 1.0e-12, 1.5e-12, 2.0e-12};

  logic phi1, phi2, rst_n;
  logic fb1, fb2, az1, az2, sn, eh, dz, drive, sel, tra, trb;
  logic [3:0] trk, smpa, smpb;
  real cx, vout;

  sequencer dut (.*);
  alkis_model model (.*);

  // The front end drives CD1's auto-zero switches from the shifter of trk[1] and CD2's
  // from that of dz, so the model takes its az1 and az2 from those outputs.
  assign az1 = trk[1];
  assign az2 = dz;

  int failures = 0;
  int vout_checks = 0;
  int phase_checks = 0;
  int frames_run = 0;
  int edges = 0;
  bit rules_armed = 0;
  bit safe_window = 0;
  int run_index;
  int reported_edge[RULES];
  logic [13:0] safe_reported;

  task automatic fail(string message);
    failures++;
    $display("FAIL %0t ns: %s", $time / 1000, message);
  endtask

  // clocks: t = 0 lies 500 ns into T1
  initial begin
    phi1 = 1'b1;
    phi2 = 1'b0;
    #(PHASE / 2);
    forever begin
      phi1 = 1'b0;
      #PHASE phi2 = 1'b1;
      #PHASE phi2 = 1'b0;
      #PHASE phi1 = 1'b1;
      #PHASE;
    end
  end

  always @(phi1 or phi2) edges++;

  // Switch pairs that must never conduct together. A pair whose two switches hang on the
  // two outputs of one level shifter can only both conduct if its control is unknown.
  function automatic logic [RULES-1:0] broken_rules();
    logic [RULES-1:0] broken;
    // S_EH and S_EL: REF buffer shorted to vss
    broken[0] = (eh & ~eh) !== 1'b0;
    // SN1 and SN2: the two detector inputs joined at det
    broken[1] = (sn & ~sn) !== 1'b0;
    // CA1 and CO1: CD1 output shorted to agcd
    broken[2] = (az1 & ~az1) !== 1'b0;
    // CA2 and CO2: CD2 output shorted to agcd
    broken[3] = (az2 & ~az2) !== 1'b0;
    // CFZ and CFO: DSE op-amp output shorted to agnd through its feedback plate
    broken[4] = (dz & ~dz) !== 1'b0;
    // DSE output switch and auto-zero: the op-amp offset overwrites the held vout. Only the
    // safe state, the one state with both banks on the summing node, holds no result.
    broken[5] = (drive & dz & ~(tra & trb)) !== 1'b0;
    // both banks on the summing node, which only auto-zero makes harmless
    broken[6] = (tra & trb & ~dz) !== 1'b0;
    // a bank under transfer that samples, which for slots 3 and 4 ties sum to agnd
    broken[7] = (((tra & ~dz) & |smpa) | ((trb & ~dz) & |smpb)) !== 1'b0;
    // a tracking switch into a bank under transfer: detector output onto sum or agnd
    broken[8] = ((|trk & sel & tra) | (|trk & ~sel & trb)) !== 1'b0;
    return broken;
  endfunction

  string rule_names[RULES] = '{"eh pair", "sn pair", "az1 pair", "az2 pair", "dz pair",
                               "output switch with dz", "tra with trb", "transfer with sampling",
                               "tracking into a bank under transfer"};

  // Every level lasts whole nanoseconds, so sampling half-way between them sees each settled
  // state once. Each broken rule counts once for each phase in which it is seen.
  initial begin
    logic [RULES-1:0] broken;
    for (int i = 0; i < RULES; i++) reported_edge[i] = -1;
    #0.5;
    forever begin
      if (rules_armed) begin
        broken = broken_rules();
        for (int i = 0; i < RULES; i++)
          if (broken[i] && reported_edge[i] != edges) begin
            reported_edge[i] = edges;
            fail($sformatf("switch pair rule '%s' broken", rule_names[i]));
          end
      end
      if (safe_window) check_safe_state();
      #1;
    end
  end

  // safe state from reset to the first phi1 edge
  task automatic expect_safe(int index, string name, logic [3:0] value, logic [3:0] wanted);
    if (value !== wanted && !safe_reported[index]) begin
      safe_reported[index] = 1'b1;
      fail($sformatf("run %0d: %s = %b in the safe state, wanted %b", run_index, name, value, wanted));
    end
  endtask

  task automatic check_safe_state();
    expect_safe(0, "fb1", fb1, 1);
    expect_safe(1, "az1", az1, 0);
    expect_safe(2, "fb2", fb2, 1);
    expect_safe(3, "az2", az2, 1);
    expect_safe(4, "sn", sn, 0);
    expect_safe(5, "eh", eh, 0);
    expect_safe(6, "dz", dz, 1);
    expect_safe(7, "trk", trk, 4'b0000);
    expect_safe(8, "tra", tra, 1);
    expect_safe(9, "trb", trb, 1);
    expect_safe(10, "smpa", smpa, 4'b1111);
    expect_safe(11, "smpb", smpb, 4'b1111);
    if ($isunknown(sel)) expect_safe(12, "sel", sel, 0);
    expect_safe(13, "drive", drive, 1);
  endtask

  // phase table
  // phase  CD1        CD2        det on  exc  DSE
  // T1     reset      transfer   CD2     1    idle bank transferred
  // T2     auto-zero  hold       CD1     1    output switch closed
  // T3     transfer   reset      CD1     0    output switch closed
  // T4     hold       auto-zero  CD2     0    auto-zero
  function automatic logic [7:0] phase_controls(int phase);
    case (phase)  //      fb1   az1   fb2   az2   sn    eh    dz    drive
      1: return {1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0};
      2: return {1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b1};
      3: return {1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1};
      default: return {1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0};
    endcase
  endfunction

  function automatic int decoded_phase();
    case (trk)
      4'b0001: return 1;
      4'b0010: return 2;
      4'b0100: return 3;
      4'b1000: return 4;
      default: return 0;
    endcase
  endfunction

  task automatic check_phase(int frame, int phase, logic sampling_bank);
    logic [7:0] wanted = phase_controls(phase);
    logic [7:0] seen = {fb1, az1, fb2, az2, sn, eh, dz, drive};
    logic [3:0] wanted_trk = 4'b0001 << (phase - 1);
    phase_checks++;
    if (seen !== wanted)
      fail($sformatf("frame %0d T%0d: fb1 az1 fb2 az2 sn eh dz drive = %b, wanted %b",
                     frame, phase, seen, wanted));
    if (trk !== wanted_trk)
      fail($sformatf("frame %0d T%0d: trk = %b, wanted %b", frame, phase, trk, wanted_trk));
    if (sel !== sampling_bank)
      fail($sformatf("frame %0d T%0d: sel = %b, wanted %b", frame, phase, sel, sampling_bank));
    if (smpa !== (sampling_bank ? wanted_trk : 4'b0000) || smpb !== (sampling_bank ? 4'b0000 : wanted_trk))
      fail($sformatf("frame %0d T%0d: smpa = %b, smpb = %b with sel = %b", frame, phase, smpa, smpb, sel));
  endtask

  task automatic check_vout(int frame, int phase);
    real wanted = cx * SENSITIVITY;
    vout_checks++;
    if (!(vout >= wanted - TOLERANCE && vout <= wanted + TOLERANCE))
      fail($sformatf("frame %0d end of T%0d: vout = %.6f mV at Cx = %.2f pF, wanted %.6f mV",
                     frame, phase, vout * 1e3, cx * 1e12, wanted * 1e3));
  endtask

  // One run: reset in the given phase with the clocks running, then frames at one Cx.
  task automatic run(real value, int reset_phase);
    logic previous_bank;
    int order[4];

    @(posedge phi1);
    #((reset_phase - 1) * PHASE + 300);
    rst_n = 1'b0;
    cx = value;
    safe_reported = '0;
    #SETTLE;
    rules_armed = 1;
    safe_window = 1;
    #(1300 - SETTLE);
    rst_n = 1'b1;
    @(posedge phi1);
    safe_window = 0;

    for (int frame = 1; frame <= FRAMES; frame++) begin
      logic bank;
      #(PHASE / 2);
      bank = sel;
      if (frame > 1 && bank !== ~previous_bank)
        fail($sformatf("frame %0d: sel = %b, the same bank as the frame before", frame, bank));
      if (frame > 1 && {tra, trb} !== {previous_bank, ~previous_bank})
        fail($sformatf("frame %0d T1: tra trb = %b%b, the bank of the frame before is %s",
                       frame, tra, trb, previous_bank ? "A" : "B"));
      for (int phase = 1; phase <= 4; phase++) begin
        if (phase > 1) #(PHASE / 2);
        check_phase(frame, phase, bank);
        order[phase-1] = decoded_phase();
        #(PHASE / 2 - 10);
        check_phase(frame, phase, bank);
        if (frame >= FIRST_CHECKED_FRAME) check_vout(frame, phase);
        #10;
      end
      if (order[0] != 1 || order[1] != 2 || order[2] != 3 || order[3] != 4)
        fail($sformatf("frame %0d: phases in the order T%0d T%0d T%0d T%0d", frame,
                       order[0], order[1], order[2], order[3]));
      previous_bank = bank;
      frames_run++;
    end
  endtask

  initial begin
    rst_n = 1'b1;
    cx = 0.0;
    for (run_index = 0; run_index < RUNS; run_index++)
      run(cx_values[run_index], run_index % 4 + 1);
    $display("frames = %0d", frames_run);
    $display("phase_checks = %0d", phase_checks);
    $display("vout_checks = %0d", vout_checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #10ms;
    $display("sequencer_tb: time-out");
    $fatal(1);
  end

endmodule
