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
  output logic        below,      // strobe of a decision to fire (fr_control ctl_in[4])
  output logic        above,      // strobe of an idle decision (fr_control ctl_in[5])
  output real         charge_in,  // coulombs drawn from VIN since time zero, every branch
  output real         energy_in   // joules drawn from VIN since time zero, every branch
);

  localparam int QUARTER = 0;
  localparam int THIRD = 1;
  localparam int HALF = 2;
  localparam int TWO_THIRDS = 3;
  localparam int NONE = -1;
  localparam int GATES = 25;
  localparam int SLOTS = 3;
  localparam real PLAIN_SUPPLY = -1.0;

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
  real cmp_strobe_lead = 0.3e-9;
  real cmp_strobe_fall = 0.2e-9;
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
  real conductance [4][SLOTS][64];
  bit  measured [4][SLOTS][64];
  real slot_supply [4][SLOTS];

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
      clear_conductance(ratio);

    // tt tables from make model-sweep (model_parameters at tt_27C_1v80, extracted stage)
    set_conductance(QUARTER, 1.8, 3, 4.0093e-04);
    set_conductance(QUARTER, 1.8, 4, 5.1056e-04);
    set_conductance(QUARTER, 1.8, 6, 7.2325e-04);
    set_conductance(QUARTER, 1.8, 8, 9.0428e-04);
    set_conductance(QUARTER, 1.8, 10, 1.0373e-03);
    set_conductance(QUARTER, 1.8, 12, 1.1418e-03);
    set_conductance(QUARTER, 1.8, 14, 1.2293e-03);
    set_conductance(QUARTER, 1.8, 16, 1.2985e-03);
    set_conductance(QUARTER, 1.8, 20, 1.4069e-03);
    set_conductance(QUARTER, 1.8, 24, 1.4863e-03);
    set_conductance(QUARTER, 1.8, 32, 1.5924e-03);
    set_conductance(QUARTER, 1.8, 48, 1.6762e-03);
    set_conductance(QUARTER, 1.8, 63, 1.7103e-03);
    set_conductance(THIRD, 1.8, 3, 2.3320e-04);
    set_conductance(THIRD, 1.8, 4, 3.5711e-04);
    set_conductance(THIRD, 1.8, 6, 5.9230e-04);
    set_conductance(THIRD, 1.8, 8, 7.9547e-04);
    set_conductance(THIRD, 1.8, 10, 9.4559e-04);
    set_conductance(THIRD, 1.8, 12, 1.0654e-03);
    set_conductance(THIRD, 1.8, 14, 1.1703e-03);
    set_conductance(THIRD, 1.8, 16, 1.2577e-03);
    set_conductance(THIRD, 1.8, 20, 1.4029e-03);
    set_conductance(THIRD, 1.8, 24, 1.5202e-03);
    set_conductance(THIRD, 1.8, 32, 1.6971e-03);
    set_conductance(THIRD, 1.8, 48, 1.8765e-03);
    set_conductance(THIRD, 1.8, 63, 1.9738e-03);
    set_conductance(HALF, 1.8, 2, 9.7894e-05);
    set_conductance(HALF, 1.8, 3, 1.5365e-04);
    set_conductance(HALF, 1.8, 4, 1.9441e-04);
    set_conductance(HALF, 1.8, 6, 2.9738e-04);
    set_conductance(HALF, 1.8, 8, 4.1186e-04);
    set_conductance(HALF, 1.8, 10, 5.0859e-04);
    set_conductance(HALF, 1.8, 12, 5.9612e-04);
    set_conductance(HALF, 1.8, 14, 6.8718e-04);
    set_conductance(HALF, 1.8, 16, 7.7606e-04);
    set_conductance(HALF, 1.8, 20, 9.3626e-04);
    set_conductance(HALF, 1.8, 24, 1.0960e-03);
    set_conductance(HALF, 1.8, 32, 1.3822e-03);
    set_conductance(HALF, 1.8, 48, 1.7576e-03);
    set_conductance(HALF, 1.8, 63, 1.9871e-03);
    set_conductance(TWO_THIRDS, 1.8, 3, 2.0920e-04);
    set_conductance(TWO_THIRDS, 1.8, 4, 2.7607e-04);
    set_conductance(TWO_THIRDS, 1.8, 6, 4.1709e-04);
    set_conductance(TWO_THIRDS, 1.8, 8, 5.5662e-04);
    set_conductance(TWO_THIRDS, 1.8, 10, 6.7585e-04);
    set_conductance(TWO_THIRDS, 1.8, 12, 7.8216e-04);
    set_conductance(TWO_THIRDS, 1.8, 14, 8.8367e-04);
    set_conductance(TWO_THIRDS, 1.8, 16, 9.7715e-04);
    set_conductance(TWO_THIRDS, 1.8, 20, 1.1392e-03);
    set_conductance(TWO_THIRDS, 1.8, 24, 1.2879e-03);
    set_conductance(TWO_THIRDS, 1.8, 32, 1.5457e-03);
    set_conductance(TWO_THIRDS, 1.8, 48, 1.8498e-03);
    set_conductance(TWO_THIRDS, 1.8, 63, 2.0328e-03);

    // Same tables at the other supplies, VOUT held as model_blocks.stage_vout gives it
    set_conductance(QUARTER, 1.62, 3, 3.1139e-04);
    set_conductance(QUARTER, 1.62, 4, 4.0845e-04);
    set_conductance(QUARTER, 1.62, 6, 6.0324e-04);
    set_conductance(QUARTER, 1.62, 8, 8.0358e-04);
    set_conductance(QUARTER, 1.62, 10, 9.2325e-04);
    set_conductance(QUARTER, 1.62, 12, 1.0175e-03);
    set_conductance(QUARTER, 1.62, 14, 1.0995e-03);
    set_conductance(QUARTER, 1.62, 16, 1.1794e-03);
    set_conductance(QUARTER, 1.62, 20, 1.2804e-03);
    set_conductance(QUARTER, 1.62, 24, 1.3656e-03);
    set_conductance(QUARTER, 1.62, 32, 1.4742e-03);
    set_conductance(QUARTER, 1.62, 48, 1.5689e-03);
    set_conductance(QUARTER, 1.62, 63, 1.6100e-03);
    set_conductance(QUARTER, 1.98, 3, 4.5818e-04);
    set_conductance(QUARTER, 1.98, 4, 5.8020e-04);
    set_conductance(QUARTER, 1.98, 6, 8.0663e-04);
    set_conductance(QUARTER, 1.98, 8, 9.5591e-04);
    set_conductance(QUARTER, 1.98, 10, 1.1000e-03);
    set_conductance(QUARTER, 1.98, 12, 1.2117e-03);
    set_conductance(QUARTER, 1.98, 14, 1.3021e-03);
    set_conductance(QUARTER, 1.98, 16, 1.3561e-03);
    set_conductance(QUARTER, 1.98, 20, 1.4683e-03);
    set_conductance(QUARTER, 1.98, 24, 1.5390e-03);
    set_conductance(QUARTER, 1.98, 32, 1.6384e-03);
    set_conductance(QUARTER, 1.98, 48, 1.7125e-03);
    set_conductance(QUARTER, 1.98, 63, 1.7410e-03);
    set_conductance(THIRD, 1.62, 3, 1.7022e-04);
    set_conductance(THIRD, 1.62, 4, 2.6078e-04);
    set_conductance(THIRD, 1.62, 6, 4.3979e-04);
    set_conductance(THIRD, 1.62, 8, 6.2603e-04);
    set_conductance(THIRD, 1.62, 10, 7.3379e-04);
    set_conductance(THIRD, 1.62, 12, 8.2529e-04);
    set_conductance(THIRD, 1.62, 14, 9.0284e-04);
    set_conductance(THIRD, 1.62, 16, 9.8096e-04);
    set_conductance(THIRD, 1.62, 20, 1.0905e-03);
    set_conductance(THIRD, 1.62, 24, 1.1815e-03);
    set_conductance(THIRD, 1.62, 32, 1.3209e-03);
    set_conductance(THIRD, 1.62, 48, 1.4669e-03);
    set_conductance(THIRD, 1.62, 63, 1.5515e-03);
    set_conductance(THIRD, 1.98, 3, 3.9428e-04);
    set_conductance(THIRD, 1.98, 4, 5.2319e-04);
    set_conductance(THIRD, 1.98, 6, 7.5971e-04);
    set_conductance(THIRD, 1.98, 8, 9.2470e-04);
    set_conductance(THIRD, 1.98, 10, 1.0901e-03);
    set_conductance(THIRD, 1.98, 12, 1.2280e-03);
    set_conductance(THIRD, 1.98, 14, 1.3469e-03);
    set_conductance(THIRD, 1.98, 16, 1.4216e-03);
    set_conductance(THIRD, 1.98, 20, 1.5913e-03);
    set_conductance(THIRD, 1.98, 24, 1.7125e-03);
    set_conductance(THIRD, 1.98, 32, 1.9133e-03);
    set_conductance(THIRD, 1.98, 48, 2.1130e-03);
    set_conductance(THIRD, 1.98, 63, 2.2233e-03);
    set_conductance(HALF, 1.62, 2, 7.9042e-05);
    set_conductance(HALF, 1.62, 3, 1.2711e-04);
    set_conductance(HALF, 1.62, 4, 1.5997e-04);
    set_conductance(HALF, 1.62, 6, 2.4762e-04);
    set_conductance(HALF, 1.62, 8, 3.6635e-04);
    set_conductance(HALF, 1.62, 10, 4.4853e-04);
    set_conductance(HALF, 1.62, 12, 5.2003e-04);
    set_conductance(HALF, 1.62, 14, 5.9601e-04);
    set_conductance(HALF, 1.62, 16, 6.8773e-04);
    set_conductance(HALF, 1.62, 20, 8.1782e-04);
    set_conductance(HALF, 1.62, 24, 9.6341e-04);
    set_conductance(HALF, 1.62, 32, 1.2023e-03);
    set_conductance(HALF, 1.62, 48, 1.5148e-03);
    set_conductance(HALF, 1.62, 63, 1.6995e-03);
    set_conductance(HALF, 1.98, 2, 1.1366e-04);
    set_conductance(HALF, 1.98, 3, 1.7623e-04);
    set_conductance(HALF, 1.98, 4, 2.2504e-04);
    set_conductance(HALF, 1.98, 6, 3.4195e-04);
    set_conductance(HALF, 1.98, 8, 4.4048e-04);
    set_conductance(HALF, 1.98, 10, 5.5078e-04);
    set_conductance(HALF, 1.98, 12, 6.5158e-04);
    set_conductance(HALF, 1.98, 14, 7.5530e-04);
    set_conductance(HALF, 1.98, 16, 8.3037e-04);
    set_conductance(HALF, 1.98, 20, 1.0145e-03);
    set_conductance(HALF, 1.98, 24, 1.1739e-03);
    set_conductance(HALF, 1.98, 32, 1.4826e-03);
    set_conductance(HALF, 1.98, 48, 1.8797e-03);
    set_conductance(HALF, 1.98, 63, 2.1226e-03);
    set_conductance(TWO_THIRDS, 1.62, 3, 1.4338e-04);
    set_conductance(TWO_THIRDS, 1.62, 4, 1.9958e-04);
    set_conductance(TWO_THIRDS, 1.62, 6, 3.2882e-04);
    set_conductance(TWO_THIRDS, 1.62, 8, 4.7961e-04);
    set_conductance(TWO_THIRDS, 1.62, 10, 5.8714e-04);
    set_conductance(TWO_THIRDS, 1.62, 12, 6.8330e-04);
    set_conductance(TWO_THIRDS, 1.62, 14, 7.7650e-04);
    set_conductance(TWO_THIRDS, 1.62, 16, 8.7633e-04);
    set_conductance(TWO_THIRDS, 1.62, 20, 1.0263e-03);
    set_conductance(TWO_THIRDS, 1.62, 24, 1.1774e-03);
    set_conductance(TWO_THIRDS, 1.62, 32, 1.4163e-03);
    set_conductance(TWO_THIRDS, 1.62, 48, 1.7204e-03);
    set_conductance(TWO_THIRDS, 1.62, 63, 1.9006e-03);
    set_conductance(TWO_THIRDS, 1.98, 3, 2.4124e-04);
    set_conductance(TWO_THIRDS, 1.98, 4, 3.1394e-04);
    set_conductance(TWO_THIRDS, 1.98, 6, 4.6753e-04);
    set_conductance(TWO_THIRDS, 1.98, 8, 5.8370e-04);
    set_conductance(TWO_THIRDS, 1.98, 10, 7.1333e-04);
    set_conductance(TWO_THIRDS, 1.98, 12, 8.2933e-04);
    set_conductance(TWO_THIRDS, 1.98, 14, 9.4130e-04);
    set_conductance(TWO_THIRDS, 1.98, 16, 1.0161e-03);
    set_conductance(TWO_THIRDS, 1.98, 20, 1.1981e-03);
    set_conductance(TWO_THIRDS, 1.98, 24, 1.3417e-03);
    set_conductance(TWO_THIRDS, 1.98, 32, 1.6086e-03);
    set_conductance(TWO_THIRDS, 1.98, 48, 1.9179e-03);
    set_conductance(TWO_THIRDS, 1.98, 63, 2.1059e-03);
  endtask

  // Drop every table of one ratio
  task automatic clear_conductance(input int ratio);
    for (int slot = 0; slot < SLOTS; slot++) begin
      slot_supply[ratio][slot] = 0.0;
      for (int code = 0; code < 64; code++) begin
        conductance[ratio][slot][code] = 0.0;
        measured[ratio][slot][code] = 1'b0;
      end
    end
  endtask

  // Store one measured conductance in the table of its supply
  task automatic set_conductance(input int ratio, input real supply, input int code, input real value);
    int slot;
    slot = NONE;
    for (int other = 0; other < SLOTS && slot == NONE; other++)
      if (slot_supply[ratio][other] == supply || slot_supply[ratio][other] == 0.0)
        slot = other;
    if (slot == NONE)
      $fatal(1, "fr_analog: more than %0d supplies measured on ratio %s", SLOTS, ratio_names[ratio]);
    slot_supply[ratio][slot] = supply;
    conductance[ratio][slot][code] = value;
    measured[ratio][slot][code] = 1'b1;
  endtask

  // Interpolate the conductance in VIN between the supplies measured
  // The switches' overdrive follows VIN and the plate voltages, so the packet
  // of a light-load code grows faster than the headroom (1.69 times on 1/3 at
  // code 3 from 1.8 to 1.98 V). Outside the measured supplies the nearest table
  // holds.
  function automatic real stage_conductance(input int ratio, input int code);
    real below_supply;
    real above_supply;
    real below_value;
    real above_value;
    real supply;
    below_supply = -1.0;
    above_supply = 1.0e9;
    below_value = 0.0;
    above_value = 0.0;
    for (int slot = 0; slot < SLOTS; slot++) begin
      supply = slot_supply[ratio][slot];
      if (supply == 0.0)
        continue;
      if (supply <= vin && supply > below_supply) begin
        below_supply = supply;
        below_value = conductance[ratio][slot][code];
      end
      if (supply >= vin && supply < above_supply) begin
        above_supply = supply;
        above_value = conductance[ratio][slot][code];
      end
    end
    if (below_supply < 0.0)
      return above_value;
    if (above_supply > 1.0e8 || above_supply == below_supply)
      return below_value;
    return below_value + (above_value - below_value) * (vin - below_supply) / (above_supply - below_supply);
  endfunction

  // Fill the unmeasured codes of each ratio
  // Codes between measured ones are interpolated in code, codes below the
  // first scale with the code as the throttle's width does, and codes above
  // the last hold its value.
  task automatic fill_conductance();
    int below;
    int above;
    for (int ratio = 0; ratio < 4; ratio++) begin
      if (slot_supply[ratio][0] == 0.0)
        $fatal(1, "fr_analog: no conductance measured on ratio %s", ratio_names[ratio]);
      for (int slot = 0; slot < SLOTS; slot++) begin
        if (slot_supply[ratio][slot] == 0.0)
          continue;
        for (int code = 1; code < 64; code++) begin
          if (measured[ratio][slot][code])
            continue;
          below = 0;
          above = 0;
          for (int other = code - 1; other >= 1; other--)
            if (measured[ratio][slot][other]) begin
              below = other;
              break;
            end
          for (int other = code + 1; other < 64; other++)
            if (measured[ratio][slot][other]) begin
              above = other;
              break;
            end
          if (below == 0)
            conductance[ratio][slot][code] = conductance[ratio][slot][above] * code / above;
          else if (above == 0)
            conductance[ratio][slot][code] = conductance[ratio][slot][below];
          else
            conductance[ratio][slot][code] = conductance[ratio][slot][below]
                + (conductance[ratio][slot][above] - conductance[ratio][slot][below])
                * (code - below) / (above - below);
        end
      end
    end
  endtask

  // Read a supply written as in the corner names (1v98 is 1.98 V)
  function automatic real supply_of(input string name, input string text);
    int volts;
    int hundredths;
    string part;
    if (text.len() != 4 || text.substr(1, 1) != "v")
      $fatal(1, "fr_analog: bad supply in %s", name);
    part = text.substr(0, 0);
    volts = part.atoi();
    part = text.substr(2, 3);
    hundredths = part.atoi();
    if ($sformatf("%0dv%02d", volts, hundredths) != text || volts + hundredths == 0)
      $fatal(1, "fr_analog: bad supply in %s", name);
    return volts + hundredths / 100.0;
  endfunction

  // Read one parameter line
  task automatic read_parameter(input string name, input real value);
    int ratio;
    int code;
    real supply;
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
    else if (name == "cmp_strobe_lead")
      cmp_strobe_lead = value;
    else if (name == "cmp_strobe_fall")
      cmp_strobe_fall = value;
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
          supply = PLAIN_SUPPLY;
          for (int at = 1; at + 4 < rest.len(); at++)
            if (rest.substr(at, at + 3) == "_at_") begin
              supply = supply_of(name, rest.substr(at + 4, rest.len() - 1));
              rest = rest.substr(0, at - 1);
              break;
            end
          code = rest.atoi();
          if (code < 1 || code > 63 || $sformatf("%0d", code) != rest)
            $fatal(1, "fr_analog: bad throttle code in %s", name);
          set_conductance(ratio, supply, code, value);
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
  // A measured table replaces the default ones of its ratio, so every default
  // table of a ratio is dropped once the file names any code of it. A plain
  // name (conductance_half_12) is measured at the file's energy_supply, and
  // a suffix names another supply (conductance_half_12_at_1v98).
  task automatic read_parameters(input string path);
    int handle;
    int fields;
    int count;
    int line_number;
    string line;
    string name;
    string extra;
    string prefix;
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

      // Icarus 13 takes len() of an array element as 4, so the prefix is a
      // string of its own
      for (int ratio = 0; ratio < 4; ratio++) begin
        prefix = {"conductance_", ratio_names[ratio], "_"};
        if (!cleared[ratio] && name.len() > prefix.len() && name.substr(0, prefix.len() - 1) == prefix) begin
          clear_conductance(ratio);
          cleared[ratio] = 1'b1;
        end
      end
      read_parameter(name, value);
      count++;
    end
    $fclose(handle);
    if (count == 0)
      $fatal(1, "fr_analog: %s holds no parameters", path);

    // Give the file's plain tables the supply of its block runs
    for (int ratio = 0; ratio < 4; ratio++)
      for (int slot = 0; slot < SLOTS; slot++)
        if (slot_supply[ratio][slot] == PLAIN_SUPPLY) begin
          for (int other = 0; other < SLOTS; other++)
            if (slot_supply[ratio][other] == energy_supply)
              $fatal(1, "fr_analog: %s measures ratio %s twice at %.2f V", path, ratio_names[ratio],
                     energy_supply);
          slot_supply[ratio][slot] = energy_supply;
        end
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
    below = 1'b0;
    above = 1'b0;
    if (cmp_strobe_lead < 0.0 || cmp_strobe_lead > cmp_delay)
      $fatal(1, "fr_analog: strobe lead %g s outside 0 to the decision delay %g s", cmp_strobe_lead, cmp_delay);
  end

  // Decide at each rising clock edge
  // The strobe of the decision rises the strobe lead ahead of LOW, as ahead
  // of the comparator's SR latch, and both strobes fall just after the clock.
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
    if (decision)
      below <= #((cmp_delay - cmp_strobe_lead) * 1e9) 1'b1;
    else
      above <= #((cmp_delay - cmp_strobe_lead) * 1e9) 1'b1;
  end

  always @(negedge clk) begin
    below <= #(cmp_strobe_fall * 1e9) 1'b0;
    above <= #(cmp_strobe_fall * 1e9) 1'b0;
  end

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
      throttle_conductance = stage_conductance(ratio_now, code_last);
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
