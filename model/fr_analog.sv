// funnel-rail analog model

`timescale 1ns / 1ps

module fr_analog (
  input  logic        clk,        // the macro's CLK
  input  logic        en,         // the macro's EN (the comparator's hysteresis follows EN)
  input  logic [31:0] ctl_out,    // fr_control's output vector {dac[6:0], gates[24:0]}
  input  real         vin,
  input  real         vref,
  input  real         iload,      // load current drawn from VOUT, amperes
  output real         vout,
  output logic        low,        // comparator decision, 1 when VOUT is below its threshold (fr_control ctl_in[3])
  output logic        rdy,        // decision ready (fr_control ctl_in[4])
  output real         charge_in,  // coulombs drawn from VIN since time zero, every branch
  output real         energy_in   // joules drawn from VIN since time zero, every branch
);

  localparam int QUARTER = 0;
  localparam int THIRD = 1;
  localparam int HALF = 2;
  localparam int TWO_THIRDS = 3;
  localparam int NONE = -1;
  localparam int GATES = 25;

  // Input energy terms, as the loss table of the efficiency benches names them
  localparam int IDEAL_STAGE = 0;
  localparam int PLATES = 1;
  localparam int LEAKAGE = 2;
  localparam int DRIVERS = 3;
  localparam int COMPARATOR = 4;
  localparam int KIT_CELLS = 5;
  localparam int LOGIC = 6;
  localparam int TERMS = 7;
  string ratio_names [4] = '{"quarter", "third", "half", "two_thirds"};

  // Ideal ratios and their phases
  // Each phase carries its share of the output charge of a whole cycle, from
  // the charge flow of the ideal stage (1/4: q, q and 2q; 1/3: q and 2q; 1/2:
  // q in each; 2/3: 2q and q).
  real nominal_ratio [4] = '{0.25, 1.0 / 3.0, 0.5, 2.0 / 3.0};
  int  phase_count [4] = '{3, 2, 4, 2};
  real output_share [4][4] = '{
    '{0.25, 0.25, 0.5, 0.0},
    '{1.0 / 3.0, 2.0 / 3.0, 0.0, 0.0},
    '{0.25, 0.25, 0.25, 0.25},
    '{2.0 / 3.0, 1.0 / 3.0, 0.0, 0.0}
  };

  // Domain and solver
  real domain_capacitance = 1.0e-9;
  real load_fade = 0.02;
  real time_step = 0.5e-9;

  // Comparator
  real cmp_offset = 0.0;
  real cmp_step = 1.287e-3;
  real cmp_hysteresis = 2.62e-3;
  real cmp_delay = 5.3e-9;
  real cmp_ready_margin = 75e-12;
  real cmp_energy_clock = 0.22e-12;
  real cmp_energy_clock_hyst = 0.26e-12;
  real cmp_energy_change = 0.08e-12;
  real cmp_energy_change_hyst = 0.08e-12;

  // Kit cells, logic and drivers
  real cells_energy_clock = 0.08e-12;
  real cells_energy_change = 0.05e-12;
  real logic_energy_clock = 0.094e-12;
  real logic_energy_phase = 0.45e-12;
  real logic_energy_change = 0.15e-12;
  real gate_energy [GATES];

  // Stage
  real plate_capacitance [4] = '{2.5e-12, 2.0e-12, 1.5e-12, 1.5e-12};
  real leakage_current = 0.02e-6;
  real energy_supply = 1.8;
  real conductance [4][64];
  bit  measured [4][64];

  // State
  real energy_term [TERMS];
  real vout_start = 0.0;
  real throttle_conductance;
  int  ratio_now = NONE;
  int  phase_now = NONE;
  int  ratio_last = NONE;
  int  code_last = 1;
  logic [24:0] gates_last = '0;
  logic decision;
  real threshold;
  real headroom;
  real stage_current;
  real load_current;
  real charge_step;
  string parameter_file;

  // Scale an energy taken at energy_supply to the present supply
  function automatic real scaled(input real energy);
    return energy * (vin / energy_supply) ** 2;
  endfunction

  // Draw an energy from VIN
  task automatic draw_energy(input int term, input real energy);
    energy_in += energy;
    charge_in += energy / vin;
    energy_term[term] += energy;
  endtask

  // Draw a charge from VIN
  task automatic draw_charge(input int term, input real charge);
    charge_in += charge;
    energy_in += charge * vin;
    energy_term[term] += charge * vin;
  endtask

  // Set the tt default tables
  task automatic set_defaults();
    for (int line = 0; line < GATES; line++)
      gate_energy[line] = (line < 12) ? 0.03e-12 : 0.12e-12;
    for (int ratio = 0; ratio < 4; ratio++)
      for (int code = 0; code < 64; code++) begin
        conductance[ratio][code] = 0.0;
        measured[ratio][code] = 1'b0;
      end

    // tt tables
    // DEFAULTS BEGIN
    set_conductance(QUARTER, 1, 6.0241e-05);
    set_conductance(QUARTER, 2, 1.1628e-04);
    set_conductance(QUARTER, 3, 1.6854e-04);
    set_conductance(QUARTER, 4, 2.1739e-04);
    set_conductance(QUARTER, 6, 3.0612e-04);
    set_conductance(QUARTER, 8, 3.8462e-04);
    set_conductance(QUARTER, 10, 4.5455e-04);
    set_conductance(QUARTER, 12, 5.1724e-04);
    set_conductance(QUARTER, 14, 5.7377e-04);
    set_conductance(QUARTER, 16, 6.2500e-04);
    set_conductance(QUARTER, 20, 7.1429e-04);
    set_conductance(QUARTER, 24, 7.8947e-04);
    set_conductance(QUARTER, 32, 9.0909e-04);
    set_conductance(QUARTER, 48, 1.0714e-03);
    set_conductance(QUARTER, 63, 1.1710e-03);
    set_conductance(THIRD, 1, 4.9020e-05);
    set_conductance(THIRD, 2, 9.6154e-05);
    set_conductance(THIRD, 3, 1.4151e-04);
    set_conductance(THIRD, 4, 1.8519e-04);
    set_conductance(THIRD, 6, 2.6786e-04);
    set_conductance(THIRD, 8, 3.4483e-04);
    set_conductance(THIRD, 10, 4.1667e-04);
    set_conductance(THIRD, 12, 4.8387e-04);
    set_conductance(THIRD, 14, 5.4687e-04);
    set_conductance(THIRD, 16, 6.0606e-04);
    set_conductance(THIRD, 20, 7.1429e-04);
    set_conductance(THIRD, 24, 8.1081e-04);
    set_conductance(THIRD, 32, 9.7561e-04);
    set_conductance(THIRD, 48, 1.2245e-03);
    set_conductance(THIRD, 63, 1.3938e-03);
    set_conductance(HALF, 1, 4.8077e-05);
    set_conductance(HALF, 2, 9.5238e-05);
    set_conductance(HALF, 3, 1.4151e-04);
    set_conductance(HALF, 4, 1.8692e-04);
    set_conductance(HALF, 6, 2.7523e-04);
    set_conductance(HALF, 8, 3.6036e-04);
    set_conductance(HALF, 10, 4.4248e-04);
    set_conductance(HALF, 12, 5.2174e-04);
    set_conductance(HALF, 14, 5.9829e-04);
    set_conductance(HALF, 16, 6.7227e-04);
    set_conductance(HALF, 20, 8.1301e-04);
    set_conductance(HALF, 24, 9.4488e-04);
    set_conductance(HALF, 32, 1.1852e-03);
    set_conductance(HALF, 48, 1.5894e-03);
    set_conductance(HALF, 63, 1.8976e-03);
    set_conductance(TWO_THIRDS, 1, 4.8544e-05);
    set_conductance(TWO_THIRDS, 2, 9.4340e-05);
    set_conductance(TWO_THIRDS, 3, 1.3761e-04);
    set_conductance(TWO_THIRDS, 4, 1.7857e-04);
    set_conductance(TWO_THIRDS, 6, 2.5424e-04);
    set_conductance(TWO_THIRDS, 8, 3.2258e-04);
    set_conductance(TWO_THIRDS, 10, 3.8462e-04);
    set_conductance(TWO_THIRDS, 12, 4.4118e-04);
    set_conductance(TWO_THIRDS, 14, 4.9296e-04);
    set_conductance(TWO_THIRDS, 16, 5.4054e-04);
    set_conductance(TWO_THIRDS, 20, 6.2500e-04);
    set_conductance(TWO_THIRDS, 24, 6.9767e-04);
    set_conductance(TWO_THIRDS, 32, 8.1633e-04);
    set_conductance(TWO_THIRDS, 48, 9.8361e-04);
    set_conductance(TWO_THIRDS, 63, 1.0900e-03);
    // DEFAULTS END
  endtask

  // Store one measured conductance
  task automatic set_conductance(input int ratio, input int code, input real value);
    conductance[ratio][code] = value;
    measured[ratio][code] = 1'b1;
  endtask

  // Fill the unmeasured codes of each ratio
  // Codes between measured ones are interpolated in code, codes below the
  // first scale with the code as the throttle's width does, and codes above
  // the last hold its value.
  task automatic fill_conductance();
    int below;
    int above;
    for (int ratio = 0; ratio < 4; ratio++) begin
      for (int code = 1; code < 64; code++) begin
        if (measured[ratio][code])
          continue;
        below = 0;
        above = 0;
        for (int other = code - 1; other >= 1; other--)
          if (measured[ratio][other]) begin
            below = other;
            break;
          end
        for (int other = code + 1; other < 64; other++)
          if (measured[ratio][other]) begin
            above = other;
            break;
          end
        if (below == 0 && above == 0)
          $fatal(1, "fr_analog: no conductance measured on ratio %s", ratio_names[ratio]);
        else if (below == 0)
          conductance[ratio][code] = conductance[ratio][above] * code / above;
        else if (above == 0)
          conductance[ratio][code] = conductance[ratio][below];
        else
          conductance[ratio][code] = conductance[ratio][below] + (conductance[ratio][above]
              - conductance[ratio][below]) * (code - below) / (above - below);
      end
    end
  endtask

  // Read one parameter line
  task automatic read_parameter(input string name, input real value);
    int ratio;
    int code;
    string rest;
    if (name == "domain_capacitance")
      domain_capacitance = value;
    else if (name == "load_fade")
      load_fade = value;
    else if (name == "time_step")
      time_step = value;
    else if (name == "cmp_offset")
      cmp_offset = value;
    else if (name == "cmp_step")
      cmp_step = value;
    else if (name == "cmp_hysteresis")
      cmp_hysteresis = value;
    else if (name == "cmp_delay")
      cmp_delay = value;
    else if (name == "cmp_ready_margin")
      cmp_ready_margin = value;
    else if (name == "cmp_energy_clock")
      cmp_energy_clock = value;
    else if (name == "cmp_energy_clock_hyst")
      cmp_energy_clock_hyst = value;
    else if (name == "cmp_energy_change")
      cmp_energy_change = value;
    else if (name == "cmp_energy_change_hyst")
      cmp_energy_change_hyst = value;
    else if (name == "cells_energy_clock")
      cells_energy_clock = value;
    else if (name == "cells_energy_change")
      cells_energy_change = value;
    else if (name == "logic_energy_clock")
      logic_energy_clock = value;
    else if (name == "logic_energy_phase")
      logic_energy_phase = value;
    else if (name == "logic_energy_change")
      logic_energy_change = value;
    else if (name == "leakage_current")
      leakage_current = value;
    else if (name == "energy_supply")
      energy_supply = value;
    else begin
      for (ratio = 0; ratio < 4; ratio++) begin
        if (name == {"plate_capacitance_", ratio_names[ratio]}) begin
          plate_capacitance[ratio] = value;
          return;
        end
        rest = {"conductance_", ratio_names[ratio], "_"};
        if (name.len() > rest.len() && name.substr(0, rest.len() - 1) == rest) begin
          rest = name.substr(rest.len(), name.len() - 1);
          code = rest.atoi();
          if (code < 1 || code > 63 || $sformatf("%0d", code) != rest)
            $fatal(1, "fr_analog: bad throttle code in %s", name);
          set_conductance(ratio, code, value);
          return;
        end
      end
      if (name.len() > 12 && name.substr(0, 11) == "gate_energy_") begin
        rest = name.substr(12, name.len() - 1);
        code = rest.atoi();
        if (code < 0 || code >= GATES || $sformatf("%0d", code) != rest)
          $fatal(1, "fr_analog: bad gate line in %s", name);
        gate_energy[code] = value;
        return;
      end
      $fatal(1, "fr_analog: unknown parameter %s", name);
    end
  endtask

  // Read the parameter file
  // A measured table replaces the default one of its ratio, so the default
  // codes of a ratio are dropped once the file names any code of it.
  task automatic read_parameters(input string path);
    int handle;
    int fields;
    int count;
    int line_number;
    string line;
    string name;
    string extra;
    real value;
    bit cleared [4];
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "fr_analog: cannot open %s", path);
    count = 0;
    line_number = 0;
    cleared = '{0, 0, 0, 0};
    while ($fgets(line, handle) != 0) begin
      line_number++;
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0 || name.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "fr_analog: %s line %0d is not 'name value': %s", path, line_number, line);
      for (int ratio = 0; ratio < 4; ratio++)
        if (!cleared[ratio] && name.len() > 12 && name.substr(0, 11) == "conductance_"
            && name.substr(12, 11 + ratio_names[ratio].len()) == ratio_names[ratio]
            && name.substr(12 + ratio_names[ratio].len(), 12 + ratio_names[ratio].len()) == "_") begin
          for (int code = 0; code < 64; code++)
            measured[ratio][code] = 1'b0;
          cleared[ratio] = 1'b1;
        end
      read_parameter(name, value);
      count++;
    end
    $fclose(handle);
    if (count == 0)
      $fatal(1, "fr_analog: %s holds no parameters", path);
    $display("fr_analog: %0d parameters from %s", count, path);
  endtask

  task automatic name_phase(input int ratio_found, input int phase_found, output int ratio,
                            output int phase);
    ratio = ratio_found;
    phase = phase_found;
  endtask

  // Name the ratio and phase of a switch configuration
  // S4 and S8 alone close both in phase 3 of 1/4 and in phase 4 of 1/2, so
  // that configuration takes the ratio of the phase before it, which the
  // sequencer fixes.
  task automatic identify(input logic [24:0] g, output int ratio, output int phase);
    logic s1, s2, s3, s4, s5, s6, s7, s8, s9n, s9p, s10;
    s1 = |g[5:0];
    s2 = |g[11:6];
    s3 = g[12] | g[13];
    s4 = g[14] | g[15];
    s5 = g[16] | g[17];
    s6 = g[18] | g[19];
    s7 = g[20];
    s8 = g[21];
    s9n = g[22];
    s9p = g[23];
    s10 = g[24];
    ratio = NONE;
    phase = NONE;
    if (g == '0)
      return;
    if (s1 && s9n && s6 && !s2)
      name_phase(QUARTER, 0, ratio, phase);
    else if (s10 && s6 && s7)
      name_phase(QUARTER, 1, ratio, phase);
    else if (s4 && s8 && !s3 && !s7)
      name_phase(ratio_last == QUARTER ? QUARTER : HALF, ratio_last == QUARTER ? 2 : 3, ratio, phase);
    else if (s1 && s9p && s6)
      name_phase(THIRD, 0, ratio, phase);
    else if (s3 && s4 && s7 && s8)
      name_phase(THIRD, 1, ratio, phase);
    else if (s1 && s2 && s5 && s6)
      name_phase(TWO_THIRDS, 0, ratio, phase);
    else if (s3 && s9n && s8)
      name_phase(TWO_THIRDS, 1, ratio, phase);
    else if (s1 && s5)
      name_phase(HALF, 0, ratio, phase);
    else if (s3 && s7)
      name_phase(HALF, 1, ratio, phase);
    else if (s2 && s6)
      name_phase(HALF, 2, ratio, phase);
    else
      $error("fr_analog: no phase closes switches %b at %0t", g, $time);
  endtask

  // Load the parameters
  initial begin
    set_defaults();
    if ($value$plusargs("fr_params=%s", parameter_file))
      read_parameters(parameter_file);
    fill_conductance();
    if (!$value$plusargs("fr_vout_start=%f", vout_start))
      vout_start = 0.0;
    vout = vout_start;
    charge_in = 0.0;
    energy_in = 0.0;
    for (int term = 0; term < TERMS; term++)
      energy_term[term] = 0.0;
    low = 1'b0;
    rdy = 1'b0;
  end

  // Decide at each rising clock edge
  // RDY follows LOW by the ready margin, as behind the comparator's SR latch,
  // and falls with the clock.
  always @(posedge clk) begin
    threshold = vref + cmp_offset + $signed(ctl_out[31:25]) * cmp_step;
    if (en)
      threshold += low ? cmp_hysteresis : -cmp_hysteresis;
    decision = vout < threshold;
    draw_energy(COMPARATOR, scaled(en ? cmp_energy_clock_hyst : cmp_energy_clock));
    draw_energy(KIT_CELLS, scaled(cells_energy_clock));
    draw_energy(LOGIC, scaled(logic_energy_clock));
    if (decision != low) begin
      draw_energy(COMPARATOR, scaled(en ? cmp_energy_change_hyst : cmp_energy_change));
      draw_energy(KIT_CELLS, scaled(cells_energy_change));
      draw_energy(LOGIC, scaled(logic_energy_change));
    end
    low <= #(cmp_delay * 1e9) decision;
    rdy <= #((cmp_delay + cmp_ready_margin) * 1e9) 1'b1;
  end

  always @(negedge clk)
    rdy <= 1'b0;

  // Step the stage and the domain
  always #(time_step * 1e9) begin
    logic [24:0] gates;
    gates = ctl_out[24:0];

    // Name the closed phase and charge its gates and plates
    if (gates != gates_last) begin
      identify(gates, ratio_now, phase_now);
      for (int line = 0; line < GATES; line++)
        if (gates[line] && !gates_last[line])
          draw_energy(DRIVERS, scaled(gate_energy[line]));
      if (gates_last == '0 && ratio_now != NONE) begin
        draw_energy(LOGIC, scaled(logic_energy_phase));
        draw_charge(PLATES, plate_capacitance[ratio_now] * vout / phase_count[ratio_now]);
      end
      if (ratio_now != NONE)
        ratio_last = ratio_now;
      if (gates[5:0] != '0)
        code_last = gates[5:0];
      else if (gates[11:6] != '0)
        code_last = gates[11:6];
      gates_last = gates;
    end

    // Move the phase's share of the stage current into the domain
    stage_current = 0.0;
    if (ratio_now != NONE) begin
      headroom = nominal_ratio[ratio_now] * vin - vout;
      throttle_conductance = conductance[ratio_now][code_last];
      stage_current = output_share[ratio_now][phase_now] * phase_count[ratio_now]
                      * throttle_conductance * headroom;
    end
    load_current = iload * $tanh((vout > 0.0 ? vout : 0.0) / load_fade);
    charge_step = stage_current * time_step;
    vout += (charge_step - load_current * time_step) / domain_capacitance;

    // Draw the input charge of the stage and its leakage
    if (ratio_now != NONE)
      draw_charge(IDEAL_STAGE, nominal_ratio[ratio_now] * charge_step);
    draw_charge(LEAKAGE, leakage_current * time_step);
  end

endmodule
