// Sequencer and model with the benches' clock, one record line per frame.
`timescale 1ns / 1ps

module model_tb;
  localparam real PHASE = 1000.0;
  localparam real FRAME = 4 * PHASE;
  localparam real FIRST_PHI1 = 1000.0;
  localparam int MOST_FRAMES = 1000000;

  logic phi1 = 0, phi2 = 0, rst_n;
  logic fb1, fb2, az1, az2, sn, eh, dz, drive, sel, tra, trb;
  logic [3:0] trk, smpa, smpb;
  real cx, vout;

  real schedule[$];
  string banks[$];
  int frames;
  int out;

  sequencer sequencer (.*);
  alkis_model model (.*);

  // CD1 and CD2 auto-zero on the shifters of trk[1] and dz, as in the front end
  assign az1 = trk[1];
  assign az2 = dz;

  // clocks
  initial begin
    #(FIRST_PHI1);
    forever begin
      phi1 = 1;
      #(PHASE) phi1 = 0;
      #(PHASE) phi2 = 1;
      #(PHASE) phi2 = 0;
      #(PHASE);
    end
  end

  // reset from x, so that the sequencer sees an edge
  initial begin
    rst_n = 0;
    #(FIRST_PHI1 / 2) rst_n = 1;
  end

  // A queue inside an automatic task crashes vvp 13 at start-up, even when the task is
  // never called, so this task is static and fills the module's queue.
  task read_schedule(string path);
    int file, count, position;
    string line, word, rest;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_tb: can't open the schedule %s", path);
    count = 0;
    while ($fgets(line, file)) begin
      count++;
      for (position = 0; position < line.len(); position++)
        if (line[position] == "#") break;
      if (position == 0) line = "";
      else line = line.substr(0, position - 1);
      word = "";
      rest = "";
      if ($sscanf(line, "%s %s", word, rest) <= 0 || word == "") continue;
      if (rest != "" || $sscanf(word, "%f%s", value, rest) != 1)
        $fatal(1, "model_tb: %s line %0d is not one capacitance in F", path, count);
      schedule.push_back(value);
    end
    $fclose(file);
    if (schedule.size() == 0) $fatal(1, "model_tb: %s holds no capacitance", path);
  endtask

  // Cx of each frame and the record
  // Frame n's samples reach vout in T2 of frame n+1, so its line is written at the end of
  // T3 of frame n+1 and carries the Cx of frame n.
  initial begin
    string path;
    real fixed;

    if ($value$plusargs("schedule=%s", path)) begin
      read_schedule(path);
      frames = schedule.size();
    end else if ($value$plusargs("cx=%f", fixed)) begin
      if (!$value$plusargs("frames=%d", frames)) frames = 10;
      if (frames < 1 || frames > MOST_FRAMES) $fatal(1, "model_tb: +frames=%0d is out of range", frames);
      repeat (frames) schedule.push_back(fixed);
    end else $fatal(1, "model_tb: give +cx=F or +schedule=FILE");

    if ($value$plusargs("out=%s", path)) begin
      out = $fopen(path, "w");
      if (out == 0) $fatal(1, "model_tb: can't write %s", path);
    end else out = 32'h8000_0001;

    $fdisplay(out, "# corner %s temp_c %g noise %0d", model.corner, model.temp_c, model.noise_on);
    $fdisplay(out, "# frame cx vout t1 t2 t3 t4 bank");
    cx = schedule[0];
    #(FIRST_PHI1);
    for (int frame = 0; frame <= frames; frame++) begin
      if (frame < frames) cx = schedule[frame];
      #(PHASE / 2);
      banks.push_back(sel ? "a" : "b");
      if (frame > 0) begin
        #(2.5 * PHASE - 10);
        $fdisplay(out, "%0d %.6e %.9e %.9e %.9e %.9e %.9e %s", frame - 1, schedule[frame - 1], vout,
                  model.result_t1, model.result_t2, model.result_t3, model.result_t4, banks[frame - 1]);
        #(PHASE + 10);
      end else #(FRAME - PHASE / 2);
    end
    $fdisplay(out, "# end");
    if (out != 32'h8000_0001) $fclose(out);
    $finish;
  end
endmodule
