// Four-phase sequencer of the front end. It decodes the two non-overlapping
// clocks into the phases T1 to T4 and gives every switch control at vddl level,
// one output for each level shifter. The phase is told apart by two toggles, one
// on each clock's rising edge, and a run flag that rises on the first phi1 edge
// after reset. Until then every output holds the safe state: CD1 in reset, CD2 in
// auto-zero with det on it, exc low and the DSE in auto-zero with its output switch
// closed, so the first T1 is a valid transfer and the first result finds vout at agnd.
`timescale 1ns / 1ps

module sequencer (
    input  logic       phi1,
    input  logic       phi2,
    input  logic       rst_n,
    output logic       fb1,    // CD1 unity-gain switch, reset and auto-zero
    output logic       fb2,    // CD2 unity-gain switch
    output logic       sn,     // det on CD1 (high) or on CD2 (low)
    output logic       eh,     // exc on the REF buffer (high) or on vss (low)
    output logic       dz,     // DSE auto-zero; CD2 auto-zero
    output logic       drive,  // DSE output switch, vout on the op-amp
    output logic [3:0] trk,    // DSE tracking in phase T1..T4; trk[1] is CD1 auto-zero
    output logic       sel,    // DSE bank A samples (high) or bank B
    output logic       tra,    // DSE bank A on the summing node
    output logic       trb,    // DSE bank B on the summing node
    output logic [3:0] smpa,   // bank A bottom plates on agnd, T1..T4
    output logic [3:0] smpb    // bank B bottom plates on agnd, T1..T4
);

  logic running, frame, half, first_half;
  logic t1, t2, t3, t4;

  // phi1 edge: frame toggle and run flag
  // The frame toggle takes its next value from half, which has toggled once since the
  // last phi1 edge, rather than from its own output, which would change just after
  // the edge that samples it. The run flag takes rst_n, which is high at any edge
  // outside reset, so it needs no tie cell.
  always_ff @(posedge phi1 or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      frame   <= 1'b0;
    end else begin
      running <= rst_n;
      frame   <= ~half;
    end
  end

  // phi2 edge: half follows frame, which holds it at 0 until running
  always_ff @(posedge phi2 or negedge rst_n) begin
    if (!rst_n) half <= 1'b0;
    else half <= frame;
  end

  // phase decode
  assign first_half = frame ^ half;
  assign t1 = running & phi1;
  assign t2 = running & first_half & ~phi1;
  assign t3 = running & phi2;
  assign t4 = running & ~first_half & ~phi1 & ~phi2;

  // detectors and excitation
  assign fb1 = first_half | ~running;
  assign fb2 = ~first_half;
  assign sn  = t2 | t3;
  assign eh  = first_half;

  // DSE: bank A samples while frame is high and is transferred in the next frame
  assign dz   = t4 | ~running;
  assign trk  = {t4, t3, t2, t1};
  assign sel  = frame;
  assign tra  = ~running | ~frame & (first_half | phi2);
  assign trb  = ~running | frame & (first_half | phi2);
  assign smpa = {4{~running}} | {4{frame}} & trk;
  assign smpb = {4{~running}} | {4{~frame}} & trk;

  // The output switch stays closed in the safe state, so the auto-zeroed op-amp holds vout
  // at agnd. Left open, vout floats at DC, and its first charge through the hold capacitor
  // kicks agnd while bank A samples out2 in T2.
  assign drive = sn | ~running;

endmodule
