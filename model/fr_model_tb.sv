// funnel-rail model operating point

`timescale 1ns / 1ps

module fr_model_tb;

  real        vin = 1.8;
  real        vref = 0.55;
  real        iload = 50e-6;
  real        start = 2e-6;
  real        stop = 10e-6;
  real        time_step = 0.5e-9;
  int         ratio = 2;
  int         trim = 0;
  string      trace_path;
  int         trace = 0;
  string      logic_path;
  int         logic_trace = 0;
  logic [13:0] logic_last;

  real        vout;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       cmp;

  real        first_phase_at = -1.0;
  real        last_phase_at = -1.0;
  real        energy_at_first;
  real        energy_at_last;
  real        terms_at_first [7];
  real        plain_energy_start;
  real        plain_output_start;
  real        plain_vout_start;
  real        plain_terms_start [7];
  real        terms_at_last [7];
  string      term_names [7] = '{"ideal_stage", "plate_parasitics", "leakage", "drivers", "comparator",
                                 "kit_cells", "logic"};
  real        output_energy = 0.0;
  real        output_at_first;
  real        output_at_last;
  real        vout_integral = 0.0;
  real        vout_at_first;
  real        vout_at_last;
  real        vout_low = 1e9;
  real        vout_high = -1e9;
  int         clocks = 0;
  int         fired = 0;
  logic       s1_last = 1'b0;
  real        now;
  real        load;

  funnel_rail dut (
    .VIN(vin),
    .VREF(vref),
    .VOUT(vout),
    .CLK(clk),
    .RST_N(rst_n),
    .EN(en),
    .RATIO(ratio[1:0]),
    .TRIM(trim[5:0]),
    .CMP(cmp),
    .ILOAD(iload)
  );

  // Read the operating point
  initial begin
    void'($value$plusargs("vin=%f", vin));
    void'($value$plusargs("vref=%f", vref));
    void'($value$plusargs("iload=%f", iload));
    void'($value$plusargs("ratio=%d", ratio));
    void'($value$plusargs("trim=%d", trim));
    void'($value$plusargs("start=%f", start));
    void'($value$plusargs("stop=%f", stop));
    if ($value$plusargs("trace=%s", trace_path))
      trace = $fopen(trace_path, "w");
    if ($value$plusargs("logic_trace=%s", logic_path)) begin
      logic_trace = $fopen(logic_path, "w");
      if (logic_trace == 0)
        $fatal(1, "fr_model_tb: cannot write %s", logic_path);
    end
    if (ratio < 0 || ratio > 3 || trim < -32 || trim > 31 || !(stop > start) || start < 1e-6)
      $fatal(1, "fr_model_tb: bad operating point");
    $display("fr_model_tb: vin %.3f V, vref %.3f V, load %.2f uA, ratio code %0d, window %.2f to %.2f us",
             vin, vref, iload * 1e6, ratio, start * 1e6, stop * 1e6);
  end

  // Clock at 8 MHz, reset and enable as the bench harness does
  initial begin
    #20;
    forever begin
      clk = 1'b1;
      #62.5;
      clk = 1'b0;
      #62.5;
    end
  end

  initial begin
    #200 rst_n = 1'b1;
    #300 en = 1'b1;
  end

  // Take the plain window too, for loads that fire less than twice in it
  // The model stores no charge in the flying capacitors, so a plain window
  // counts no phase twice.
  initial begin
    #(start * 1e9);
    plain_energy_start = dut.analog.energy_in;
    plain_output_start = output_energy;
    plain_vout_start = vout_integral;
    for (int term = 0; term < 7; term++)
      plain_terms_start[term] = dut.analog.energy_term[term];
  end

  // Count clocks and fired periods in the window
  always @(posedge clk) begin
    if ($realtime * 1e-9 >= start && $realtime * 1e-9 < stop) begin
      clocks++;
      fired += cmp;
    end
  end

  // Integrate the output and mark each phase 1, where S1 closes
  // Phase 1 of every ratio closes S1, so the window runs over whole ratio
  // cycles between the first and the last phase 1 inside it.
  always #(time_step * 1e9) begin
    now = $realtime * 1e-9;
    load = iload * $tanh((vout > 0.0 ? vout : 0.0) / dut.analog.load_fade);
    output_energy += vout * load * time_step;
    vout_integral += vout * time_step;
    if ((|dut.ctl_out[5:0]) && !s1_last && now >= start && now <= stop) begin
      if (first_phase_at < 0.0) begin
        first_phase_at = now;
        energy_at_first = dut.analog.energy_in;
        for (int term = 0; term < 7; term++)
          terms_at_first[term] = dut.analog.energy_term[term];
        output_at_first = output_energy;
        vout_at_first = vout_integral;
      end
      last_phase_at = now;
      energy_at_last = dut.analog.energy_in;
      for (int term = 0; term < 7; term++)
        terms_at_last[term] = dut.analog.energy_term[term];
      output_at_last = output_energy;
      vout_at_last = vout_integral;
    end
    s1_last = |dut.ctl_out[5:0];
    if (now >= start && now <= stop) begin
      vout_low = (vout < vout_low) ? vout : vout_low;
      vout_high = (vout > vout_high) ? vout : vout_high;
    end
    if (trace != 0 && $rtoi(now / time_step) % 10 == 0)
      $fwrite(trace, "%.4e %.6f %b %.6e\n", now, vout, cmp, dut.analog.energy_in);
  end

  // Write the logic's inputs as the power replay reads them
  // Each change gives a row 1 ps before it with the old levels and a row at
  // it with the new ones, so every crossing lands within a picosecond.
  task automatic write_levels(input real at, input logic [13:0] word);
    for (int bit_index = 0; bit_index < 14; bit_index++)
      $fwrite(logic_trace, "%s%.12e %.3f", bit_index == 0 ? "" : " ", at, word[bit_index] === 1'b1 ? vin : 0.0);
    $fwrite(logic_trace, "\n");
  endtask

  initial begin
    if (logic_trace != 0) begin
      #0;
      logic_last = dut.ctl_in;
      write_levels(0.0, logic_last);
      forever begin
        @(dut.ctl_in);
        write_levels($realtime * 1e-9 - 1e-12, logic_last);
        logic_last = dut.ctl_in;
        write_levels($realtime * 1e-9, logic_last);
      end
    end
  end

  // Report the window
  initial begin
    real span;
    real efficiency;
    #(stop * 1e9 + 1);
    span = last_phase_at - first_phase_at;
    if (first_phase_at < 0.0 || span < 0.25 * (stop - start)) begin
      $display("fr_model_tb: %.3f us of whole cycles, the plain window is taken", span * 1e6);
      span = stop - start;
      energy_at_first = plain_energy_start;
      output_at_first = plain_output_start;
      vout_at_first = plain_vout_start;
      for (int term = 0; term < 7; term++)
        terms_at_first[term] = plain_terms_start[term];
      energy_at_last = dut.analog.energy_in;
      output_at_last = output_energy;
      vout_at_last = vout_integral;
      for (int term = 0; term < 7; term++)
        terms_at_last[term] = dut.analog.energy_term[term];
    end
    efficiency = 100.0 * (output_at_last - output_at_first) / (energy_at_last - energy_at_first);
    $display("window_us = %.4f", span * 1e6);
    $display("vout_mean_v = %.6f", (vout_at_last - vout_at_first) / span);
    $display("ripple_mv = %.3f", (vout_high - vout_low) * 1e3);
    $display("fire_rate = %.4f", real'(fired) / clocks);
    $display("input_power_uw = %.4f", (energy_at_last - energy_at_first) / span * 1e6);
    $display("output_power_uw = %.4f", (output_at_last - output_at_first) / span * 1e6);
    $display("efficiency_pct = %.4f", efficiency);
    for (int term = 0; term < 7; term++)
      $display("%s_uw = %.4f", term_names[term], (terms_at_last[term] - terms_at_first[term]) / span * 1e6);
    if (trace != 0)
      $fclose(trace);
    if (logic_trace != 0) begin
      write_levels(stop, dut.ctl_in);
      $fclose(logic_trace);
    end
    $finish;
  end

endmodule
