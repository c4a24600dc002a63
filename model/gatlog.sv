`timescale 1ns / 1ps

// Currents are in A, voltages in V, times in s and capacitances in F. The parameters are the tt values
// of the model bench; every corner gets its own set from that bench.
module gatlog #(
    // core
    parameter real state_capacitance   = 10e-12,
    parameter real slope_factor        = 1.3,
    parameter real slope_factor_drift  = 0.0,      // relative change of slope_factor per kelvin
    parameter real core_ratio          = 0.0625,   // Itun per unit of idac
    parameter real driver_limit        = 0.15,     // sink of each source driver, share of ibias
    parameter real temperature         = 27.0,     // die temperature in C at time zero

    // DAC cells at 1 uA of iptat
    parameter real dac_fixed_current   = 20.56e-9,
    parameter real dac_bit0_current    = 0.514e-9,
    parameter real dac_bit1_current    = 1.028e-9,
    parameter real dac_bit2_current    = 2.056e-9,
    parameter real dac_bit3_current    = 4.112e-9,
    parameter real dac_bit4_current    = 8.224e-9,
    parameter real dac_bit5_current    = 16.448e-9,
    parameter real dac_half_current    = 0.257e-9,

    // trim path, with the ramp and the target as the comparator sees them
    parameter real replica_ratio       = 0.0625,   // irep per unit of idac
    parameter real replica_capacitance = 10e-12,
    parameter real ramp_offset         = 0.0,      // ramp above vlo after a reset
    parameter real target_slope_factor = 1.3,
    parameter real target_ratio        = 64.0,
    parameter real comparator_offset   = 0.0,
    parameter real comparator_delay    = 20e-6,

    parameter real supply_minimum      = 1.0,
    parameter real time_step           = 0.5e-6
) (
    input  real        vdd,
    input  real        ibias,
    input  real        iptat,
    input  real        in,
    output real        bp,
    output real        lp,
    input  logic [5:0] code,
    input  logic       half,
    input  logic       integrate,
    input  logic       ramp_reset,
    input  logic       trim_en,
    input  logic       precharge,
    output logic       cmp
);

  localparam real boltzmann_over_charge = 8.617333e-5;
  localparam real iptat_nominal = 1e-6;
  // scale current of the exponential devices; it cancels from every transfer
  localparam real specific_current = 1e-6;
  // the ORA rails the compressor gate once the input takes all of the class-A bias
  localparam real compressor_floor = 1e-6;

  // a testbench may move die_temperature during a run, together with its iptat
  real die_temperature;
  real n_ut;
  real idac;
  real tuning;
  logic powered;

  always @* begin
    n_ut = slope_factor * (1.0 + slope_factor_drift * (die_temperature - temperature)) *
           boltzmann_over_charge * (die_temperature + 273.15);
    idac = iptat / iptat_nominal * (dac_fixed_current +
           code[0] * dac_bit0_current + code[1] * dac_bit1_current + code[2] * dac_bit2_current +
           code[3] * dac_bit3_current + code[4] * dac_bit4_current + code[5] * dac_bit5_current +
           half * dac_half_current);
    tuning = core_ratio * idac;
    powered = vdd >= supply_minimum;
  end

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // compressor, dummy and expanders
  function automatic real gate(input real current);
    return n_ut * $ln(current / specific_current);
  endfunction

  function automatic real drain(input real voltage);
    return specific_current * $exp(voltage / n_ut);
  endfunction

  function automatic real term(input real difference);
    return $exp(difference / n_ut);
  endfunction

  function automatic real limited(input real share);
    return share < 1.0 ? share : 1.0;
  endfunction

  // gate-driven state equations, dV/dt of both nodes
  // Each source driver sinks at most driver_limit times ibias; beyond that every device of its
  // group, the reference among them, carries less.
  task automatic slopes(input real vin, input real vdum, input real v1, input real v2,
                        output real rate1, output real rate2);
    real in1, dum1, back1, forward2, dum2, share1, share2;
    in1 = term(vin - v1);
    dum1 = term(vdum - v1);
    back1 = term(v2 - v1);
    forward2 = term(v1 - v2);
    dum2 = term(vdum - v2);
    share1 = limited(driver_limit * ibias / (tuning * (1.0 + in1 + dum1 + back1)));
    share2 = limited(driver_limit * ibias / (tuning * (1.0 + forward2 + dum2)));
    rate1 = tuning / state_capacitance * (share1 * (in1 + dum1 - back1) - 1.0);
    rate2 = tuning / state_capacitance * share2 * (forward2 - dum2);
  endtask

  // core, integrated with a fixed step by the midpoint rule
  real v1;
  real v2;

  always #(time_step * 1e9) begin
    real compressed, vin, vdum, rate1, rate2, mid1, mid2;
    compressed = in + ibias;
    if (compressed < compressor_floor * ibias) compressed = compressor_floor * ibias;
    vin = gate(compressed);
    vdum = gate(ibias);
    if (precharge || !powered) begin
      v1 = vdum;
      v2 = vdum;
    end else begin
      slopes(vin, vdum, v1, v2, rate1, rate2);
      slopes(vin, vdum, v1 + rate1 * time_step / 2, v2 + rate2 * time_step / 2, mid1, mid2);
      v1 += mid1 * time_step;
      v2 += mid2 * time_step;
    end
    bp = powered ? drain(v1) - ibias : 0.0;
    lp = powered ? drain(v2) - ibias : 0.0;
  end

  // replica ramp on Crep, above vlo as the comparator sees it
  // The ramp is piecewise linear, so it is advanced exactly at every change of its controls.
  real ramp;
  real ramp_slope;
  real ramp_time;

  function automatic real ramp_now();
    return ramp + ramp_slope * (now() - ramp_time);
  endfunction

  always @(integrate, ramp_reset, trim_en, idac) begin
    ramp = (ramp_reset || !trim_en) ? ramp_offset : ramp_now();
    ramp_time = now();
    ramp_slope = (integrate && !ramp_reset && trim_en) ? replica_ratio * idac / replica_capacitance : 0.0;
  end

  // target pair and comparator
  real target;
  logic above;

  always #(time_step * 1e9) begin
    target = target_slope_factor * boltzmann_over_charge * (die_temperature + 273.15) * $ln(target_ratio);
    above = powered && trim_en && ramp_now() > target + comparator_offset;
    cmp <= #(comparator_delay * 1e9) above;
  end

  initial begin
    die_temperature = temperature;
    cmp = 1'b0;
  end

endmodule
