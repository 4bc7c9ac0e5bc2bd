// fr_control gate-level replay

`timescale 1ps / 1ps

module fr_logic_replay_tb;

  logic [13:0] ctl_in = '0;
  wire  [31:0] ctl_out;

  string  stimulus;
  string  dump;
  longint start;
  longint stop;
  longint at;
  logic [13:0] value;
  integer handle;
  integer fields;
  integer changes = 0;

  fr_control dut (
    .ctl_in(ctl_in),
    .ctl_out(ctl_out)
  );

  // Read the run settings
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("vcd=%s", dump)
        || !$value$plusargs("start=%d", start) || !$value$plusargs("stop=%d", stop))
      $fatal(1, "replay: +stimulus, +vcd, +start and +stop (ps) are required");
    if (start < 0 || stop <= start)
      $fatal(1, "replay: empty window %0d to %0d ps", start, stop);
    handle = $fopen(stimulus, "r");
    if (handle == 0)
      $fatal(1, "replay: cannot open %s", stimulus);
    $display("replay: window %0d to %0d ps", start, stop);
  end

  // Drive the recorded input words
  // Each stimulus line holds a time in ps and the 14-bit ctl_in word that
  // holds from then on, in binary.
  initial begin
    // Wait a delta so that the stimulus file is open
    #0;
    for (fields = $fscanf(handle, "%d %b\n", at, value); fields == 2 && at < stop;
         fields = $fscanf(handle, "%d %b\n", at, value)) begin
      if (at < $time)
        $fatal(1, "replay: stimulus time %0d ps runs backwards", at);
      #(at - $time);
      ctl_in = value;
      changes++;
    end
    if (fields != 2 && !$feof(handle))
      $fatal(1, "replay: garbled stimulus line after %0d changes", changes);
  end

  // Dump the netlist and its cell pins over the window
  // The VCD closes with a full dump at the stop time, so that its last time
  // stamp is the end of the window and every count is taken over the window.
  initial begin
    #(start);
    $dumpfile(dump);
    $dumpvars(2, dut);
    #(stop - start);
    $dumpall;
    $display("replay: %0d input changes, done at %0d ps", changes, $time);
    $finish;
  end

endmodule
