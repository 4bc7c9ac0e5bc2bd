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
  real cmp_offset = 1.5625e-05;
  real cmp_step = 1.2881e-03;
  real cmp_hysteresis = 2.5781e-03;
  real cmp_delay = 5.3486e-09;
  real cmp_ready_margin = 75e-12;
  real cmp_energy_clock = 2.2835e-13;
  real cmp_energy_clock_hyst = 2.5297e-13;
  real cmp_energy_change = 2.3226e-14;
  real cmp_energy_change_hyst = 3.1559e-14;

  // Kit cells, logic and drivers
  real cells_energy_clock = 5.8084e-14;
  real cells_energy_change = 2.0627e-14;
  real logic_energy_clock = 9.5225e-14;
  real logic_energy_phase = 6.3110e-13;
  real logic_energy_change = 2.2371e-13;
  real gate_energy [GATES];

  // Stage
  real plate_capacitance [4] = '{2.6143e-12, 2.5740e-12, 1.6256e-12, 1.3068e-12};
  real leakage_current = 4.5653e-10;
  real energy_supply = 1.8000e+00;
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
    gate_energy = '{9.3746e-14, 1.0244e-13, 1.2658e-13, 1.0574e-13, 1.1092e-13, 1.1761e-13, 9.8021e-14, 1.0446e-13, 1.2680e-13, 1.0582e-13, 1.1101e-13, 1.1769e-13, 1.6850e-13, 1.9776e-13, 1.8110e-13, 1.2975e-13, 1.3243e-13, 1.9102e-13, 1.3965e-13, 2.0047e-13, 1.4791e-13, 1.6584e-13, 1.8232e-13, 1.3827e-13, 1.5536e-13};
    for (int ratio = 0; ratio < 4; ratio++)
      for (int code = 0; code < 64; code++) begin
        conductance[ratio][code] = 0.0;
        measured[ratio][code] = 1'b0;
      end

    // tt tables from make model-sweep (model_parameters at tt_27C_1v80, extracted stage)
    set_conductance(QUARTER, 3, 4.0093e-04);
    set_conductance(QUARTER, 4, 5.1056e-04);
    set_conductance(QUARTER, 6, 7.2325e-04);
    set_conductance(QUARTER, 8, 9.0428e-04);
    set_conductance(QUARTER, 10, 1.0373e-03);
    set_conductance(QUARTER, 12, 1.1418e-03);
    set_conductance(QUARTER, 14, 1.2293e-03);
    set_conductance(QUARTER, 16, 1.2985e-03);
    set_conductance(QUARTER, 20, 1.4069e-03);
    set_conductance(QUARTER, 24, 1.4863e-03);
    set_conductance(QUARTER, 32, 1.5924e-03);
    set_conductance(QUARTER, 48, 1.6762e-03);
    set_conductance(QUARTER, 63, 1.7103e-03);
    set_conductance(THIRD, 3, 2.3320e-04);
    set_conductance(THIRD, 4, 3.5711e-04);
    set_conductance(THIRD, 6, 5.9230e-04);
    set_conductance(THIRD, 8, 7.9547e-04);
    set_conductance(THIRD, 10, 9.4559e-04);
    set_conductance(THIRD, 12, 1.0654e-03);
    set_conductance(THIRD, 14, 1.1703e-03);
    set_conductance(THIRD, 16, 1.2577e-03);
    set_conductance(THIRD, 20, 1.4029e-03);
    set_conductance(THIRD, 24, 1.5202e-03);
    set_conductance(THIRD, 32, 1.6971e-03);
    set_conductance(THIRD, 48, 1.8765e-03);
    set_conductance(THIRD, 63, 1.9738e-03);
    set_conductance(HALF, 2, 9.7894e-05);
    set_conductance(HALF, 3, 1.5365e-04);
    set_conductance(HALF, 4, 1.9441e-04);
    set_conductance(HALF, 6, 2.9738e-04);
    set_conductance(HALF, 8, 4.1186e-04);
    set_conductance(HALF, 10, 5.0859e-04);
    set_conductance(HALF, 12, 5.9612e-04);
    set_conductance(HALF, 14, 6.8718e-04);
    set_conductance(HALF, 16, 7.7606e-04);
    set_conductance(HALF, 20, 9.3626e-04);
    set_conductance(HALF, 24, 1.0960e-03);
    set_conductance(HALF, 32, 1.3822e-03);
    set_conductance(HALF, 48, 1.7576e-03);
    set_conductance(HALF, 63, 1.9871e-03);
    set_conductance(TWO_THIRDS, 3, 2.0920e-04);
    set_conductance(TWO_THIRDS, 4, 2.7607e-04);
    set_conductance(TWO_THIRDS, 6, 4.1709e-04);
    set_conductance(TWO_THIRDS, 8, 5.5662e-04);
    set_conductance(TWO_THIRDS, 10, 6.7585e-04);
    set_conductance(TWO_THIRDS, 12, 7.8216e-04);
    set_conductance(TWO_THIRDS, 14, 8.8367e-04);
    set_conductance(TWO_THIRDS, 16, 9.7715e-04);
    set_conductance(TWO_THIRDS, 20, 1.1392e-03);
    set_conductance(TWO_THIRDS, 24, 1.2879e-03);
    set_conductance(TWO_THIRDS, 32, 1.5457e-03);
    set_conductance(TWO_THIRDS, 48, 1.8498e-03);
    set_conductance(TWO_THIRDS, 63, 2.0328e-03);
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
