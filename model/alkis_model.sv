// Real-number model of the ALKIS front end, driven by the sequencer's switch controls.
// Each detector follows its own fb, az and sn controls through reset, auto-zero, charge
// transfer and hold, with the finite-gain, reference-offset, feedback-capacitor and switch
// charge terms of model/budget.py. The DSE tracks the detector outputs into the bank that
// its controls pick, transfers the idle bank and puts its output on vout while drive is high.
`timescale 1ns / 1ps

module alkis_model (
    input  logic       fb1,
    input  logic       fb2,
    input  logic       az1,
    input  logic       az2,
    input  logic       sn,
    input  logic       eh,
    input  logic       dz,
    input  logic       drive,
    input  logic [3:0] trk,
    input  logic       sel,
    input  logic       tra,
    input  logic       trb,
    input  logic [3:0] smpa,
    input  logic [3:0] smpb,
    input  real        cx,     // F
    output real        vout    // vout - agnd, V
);

  localparam int RESET = 0, AUTOZERO = 1, TRANSFER = 2, HOLD = 3;

  // parameters of one corner and temperature
  string corner;
  real temp_c, vdd, vref, vos_ref, vos_agnd, vos_agcd;
  real a_det1, a_det2, a_dse, cf1, cf2, cin1, cin2, cp2, c16;
  real dse_gain, dse_offset;
  real q_az1, q_az2, dq_az1, dq_az2, q_sn1, q_sn2, noise_v;

  // detectors: output minus agcd, and exc when auto-zero ended
  int  mode1, mode2;
  real out1, out2;
  real noise1, noise2;
  real exc_az1, exc_az2;

  // DSE banks, slot k holds the sample of phase Tk as out - agnd
  real bank_a[1:4];
  real bank_b[1:4];
  real dse_out;

  // samples of the bank on the summing node, for records
  real result_t1, result_t2, result_t3, result_t4;

  real exc_before;
  logic [3:0] smpa_before, smpb_before;
  bit noise_on;
  integer seed;

  // parameter file
  localparam int NAMES = 24;
  string names[NAMES] = '{"corner", "temp_c", "vdd", "vref", "vos_ref", "vos_agnd", "vos_agcd",
                          "a_det1", "a_det2", "a_dse", "cf1", "cf2", "cin1", "cin2", "cp2", "c16",
                          "dse_gain", "dse_offset", "q_az1", "q_az2", "dq_az1", "dq_az2",
                          "q_sn1", "q_sn2"};
  // noise_v is read too, but only +noise makes it required
  bit found[NAMES + 1];

  function automatic int name_index(string name);
    for (int i = 0; i < NAMES; i++)
      if (names[i] == name) return i;
    if (name == "noise_v") return NAMES;
    return -1;
  endfunction

  task automatic store(int index, real value);
    case (index)
      1: temp_c = value;       2: vdd = value;          3: vref = value;
      4: vos_ref = value;      5: vos_agnd = value;     6: vos_agcd = value;
      7: a_det1 = value;       8: a_det2 = value;       9: a_dse = value;
      10: cf1 = value;         11: cf2 = value;         12: cin1 = value;
      13: cin2 = value;        14: cp2 = value;         15: c16 = value;
      16: dse_gain = value;    17: dse_offset = value;  18: q_az1 = value;
      19: q_az2 = value;       20: dq_az1 = value;      21: dq_az2 = value;
      22: q_sn1 = value;       23: q_sn2 = value;       24: noise_v = value;
      default: ;
    endcase
  endtask

  task automatic read_parameters(string path);
    int file, fields, index, position, count;
    string line, name, word, rest;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "alkis_model: can't open the parameter file %s", path);
    count = 0;
    while ($fgets(line, file)) begin
      count++;
      for (position = 0; position < line.len(); position++)
        if (line[position] == "#") break;
      if (position == 0) line = "";
      else line = line.substr(0, position - 1);
      name = "";
      word = "";
      rest = "";
      fields = $sscanf(line, "%s %s %s", name, word, rest);
      if (fields <= 0 || name == "") continue;
      if (fields != 2) $fatal(1, "alkis_model: %s line %0d is not 'name value'", path, count);
      index = name_index(name);
      if (index < 0) continue;
      if (found[index]) $fatal(1, "alkis_model: %s gives %s twice", path, name);
      found[index] = 1;
      if (index == 0) begin
        corner = word;
        continue;
      end
      rest = "";
      if ($sscanf(word, "%f%s", value, rest) != 1)
        $fatal(1, "alkis_model: %s line %0d, %s = '%s' is not a number", path, count, name, word);
      store(index, value);
    end
    $fclose(file);

    for (int i = 0; i < NAMES; i++)
      if (!found[i]) $fatal(1, "alkis_model: %s has no %s", path, names[i]);
    if (noise_on && !found[NAMES]) $fatal(1, "alkis_model: +noise needs noise_v in %s", path);
    if (!found[NAMES]) noise_v = 0.0;
    if (a_det1 <= 0 || a_det2 <= 0 || cf1 <= 0 || cf2 <= 0 || c16 <= 0 || cp2 < 0)
      $fatal(1, "alkis_model: %s has a gain or capacitor that is not positive", path);
  endtask

  initial begin
    string path;

    noise_on = $test$plusargs("noise");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "alkis_model: no +params=FILE");
    read_parameters(path);

    mode1 = RESET;
    mode2 = RESET;
    out1 = 0.0;
    out2 = 0.0;
    exc_az1 = 0.0;
    exc_az2 = 0.0;
    for (int k = 1; k <= 4; k++) begin
      bank_a[k] = 0.0;
      bank_b[k] = 0.0;
    end
    dse_out = dse_offset;
    vout = 0.0;
    exc_before = 0.0;
    smpa_before = 4'b0;
    smpb_before = 4'b0;
    result_t1 = 0.0;
    result_t2 = 0.0;
    result_t3 = 0.0;
    result_t4 = 0.0;
  end

  // detector equations
  // We take the level on the auto-zero switch as the output's step in charge transfer, as the
  // Appendix of Peng and Chan does for S4. The charge and the output then depend on each other,
  // and the dq term moves into the denominator.
  function automatic real transfer(real step, real cf, real cin, real gain, real q, real dq);
    real loop_error;
    loop_error = (1.0 + (cp2 + cx + cin) / cf) / gain;
    return -(cx * step + q) / (cf * (1.0 + loop_error) + dq);
  endfunction

  function automatic real hold_step(real cf, real cin, real gain, real q);
    return -q / (cf * (1.0 + (1.0 + cin / cf) / gain));
  endfunction

  function automatic int mode_of(logic fb, logic az, logic det_on);
    if (fb && az) return AUTOZERO;
    if (fb) return RESET;
    if (det_on) return TRANSFER;
    return HOLD;
  endfunction

  function automatic real gaussian();
    integer draw;
    draw = $dist_normal(seed, 0, 1000000);
    return noise_v * draw / 1.0e6;
  endfunction

  function automatic real quarter_sum(real s1, real s2, real s3, real s4);
    return dse_gain * 0.25 * (s3 + s4 - s1 - s2) + dse_offset;
  endfunction

  // The sequencer is zero-delay logic, so one edge can reach the controls in several delta
  // cycles. We act 1 ns after the first change, once they have all settled, and keep exc from
  // before the edge, because the critical switches open ahead of the excitation switches.
  always @(fb1 or fb2 or az1 or az2 or sn or eh or dz or drive or trk or sel or tra or trb or smpa or smpb or cx) begin
    #1 settle();
  end

  task automatic settle();
    int next1, next2;
    real exc, ground, node;

    exc = eh ? vref + vos_ref : 0.0;
    ground = vos_agcd - vos_agnd;

    // CD1
    next1 = mode_of(fb1, az1, sn);
    if (mode1 == AUTOZERO && next1 != AUTOZERO) exc_az1 = exc_before;
    case (next1)
      RESET, AUTOZERO: out1 = 0.0;
      TRANSFER: begin
        if (mode1 != TRANSFER) noise1 = noise_on ? gaussian() : 0.0;
        out1 = transfer(exc - exc_az1, cf1, cin1, a_det1, q_az1, dq_az1) + noise1;
      end
      HOLD: if (mode1 == TRANSFER) out1 += hold_step(cf1, cin1, a_det1, q_sn1);
    endcase
    mode1 = next1;

    // CD2
    next2 = mode_of(fb2, az2, !sn);
    if (mode2 == AUTOZERO && next2 != AUTOZERO) exc_az2 = exc_before;
    case (next2)
      RESET, AUTOZERO: out2 = 0.0;
      TRANSFER: begin
        if (mode2 != TRANSFER) noise2 = noise_on ? gaussian() : 0.0;
        out2 = transfer(exc - exc_az2, cf2, cin2, a_det2, q_az2, dq_az2) + noise2;
      end
      HOLD: if (mode2 == TRANSFER) out2 += hold_step(cf2, cin2, a_det2, q_sn2);
    endcase
    mode2 = next2;

    // DSE tracking and bottom-plate sampling
    for (int k = 1; k <= 4; k++) begin
      node = ground + (k <= 2 ? out2 : out1);
      if (trk[k-1] && sel && smpa[k-1]) bank_a[k] = node;
      else if (smpa[k-1] && tra) bank_a[k] = 0.0;
      if (trk[k-1] && !sel && smpb[k-1]) bank_b[k] = node;
      else if (smpb[k-1] && trb) bank_b[k] = 0.0;
    end

    // DSE auto-zero and transfer of the idle bank
    if (dz) dse_out = 0.0;
    else if (tra && !trb && !smpa[0]) begin
      dse_out = quarter_sum(bank_a[1], bank_a[2], bank_a[3], bank_a[4]);
      note_result(bank_a[1], bank_a[2], bank_a[3], bank_a[4]);
    end else if (trb && !tra && !smpb[0]) begin
      dse_out = quarter_sum(bank_b[1], bank_b[2], bank_b[3], bank_b[4]);
      note_result(bank_b[1], bank_b[2], bank_b[3], bank_b[4]);
    end

    // output switch
    if (drive) vout = dse_out;

    exc_before = exc;
    smpa_before = smpa;
    smpb_before = smpb;
  endtask

  task automatic note_result(real s1, real s2, real s3, real s4);
    result_t1 = s1;
    result_t2 = s2;
    result_t3 = s3;
    result_t4 = s4;
  endtask

endmodule
