// Model packets per phase and code

`timescale 1ns / 1ps

module fr_packet_probe;

  real charge = 0.0;
  real phase_charge [4][64];
  int  phase_count [4][64];
  int  burst_count [16];
  int  burst_length = 0;
  logic fired = 1'b0;

  initial begin
    for (int phase = 0; phase < 4; phase++)
      for (int code = 0; code < 64; code++) begin
        phase_charge[phase][code] = 0.0;
        phase_count[phase][code] = 0;
      end
    for (int length = 0; length < 16; length++)
      burst_count[length] = 0;
  end

  // Integrate the stage's charge into the domain
  always #0.5 charge += fr_model_tb.dut.analog.charge_step;

  // Book each fired period by its phase and code, and each burst by its length
  // A period is read 20 ns after its edge, once BELOW has let the phase close.
  always @(posedge fr_model_tb.clk) begin
    if ($realtime * 1e-9 > fr_model_tb.start && $realtime * 1e-9 < fr_model_tb.stop) begin
      if (fired) begin
        phase_charge[fr_model_tb.dut.analog.phase_now][fr_model_tb.dut.analog.code_last] += charge;
        phase_count[fr_model_tb.dut.analog.phase_now][fr_model_tb.dut.analog.code_last]++;
        burst_length++;
      end else if (burst_length > 0) begin
        burst_count[burst_length > 15 ? 15 : burst_length]++;
        burst_length = 0;
      end
    end
    charge = 0.0;
    #20 fired = fr_model_tb.dut.ctl_out[24:0] != 0;
  end

  // Report at the end of the run
  final begin
    for (int phase = 0; phase < 4; phase++)
      for (int code = 0; code < 64; code++)
        if (phase_count[phase][code] > 0)
          $display("packet phase %0d code %0d: %0d periods, %.2f pC", phase + 1, code, phase_count[phase][code],
                   phase_charge[phase][code] / phase_count[phase][code] * 1e12);
    for (int length = 1; length < 16; length++)
      if (burst_count[length] > 0)
        $display("bursts of %0d phases: %0d", length, burst_count[length]);
  end

endmodule
