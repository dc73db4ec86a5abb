`timescale 1ns/1ps

// Real-number model of the tomtrip analog part for the controller's benches and for system
// simulation. The PTAT voltage at node A, the core's tap and the comparator's threshold are
// interpolated between three block-run temperatures, and the comparator reads hot when its
// input (A in operation, the tap while calibrating) is above the threshold. The ladder and the
// buffer close the loop as in the circuit: R5 is shorted while cool or held, and OTP is cmp or hold.
//
// The defaults are the typical corner's, as the model bench printed them on the extracted core
// (signoff sim signoff/tomtrip.toml model --corner typical). At any other corner the bench gives
// the whole set. DECISION_NS and STARTUP_NS are the slowest comparator decision and the typical
// core start-up of the sign-off's settle and core_startup benches, which the model bench does not measure.
module tomtrip_model #(
    // Block-run temperatures
    parameter real T1_C = 27.0,
    parameter real T2_C = 120.0,
    parameter real T3_C = 150.0,

    // Node A with R5 shorted
    parameter real A1_V = 0.870885,
    parameter real A2_V = 1.15642,
    parameter real A3_V = 1.25045,

    // Tap of the PTAT core
    parameter real TAP1_V = 1.16358,
    parameter real TAP2_V = 1.20997,
    parameter real TAP3_V = 1.22487,

    // Pair balance at code 16, the mean of the straight and swapped thresholds
    parameter real BALANCE1_V = 1.16564,
    parameter real BALANCE2_V = 1.21266,
    parameter real BALANCE3_V = 1.22831,

    // Mirror offset, half of the straight less the swapped threshold
    parameter real MIRROR1_V = -2.005e-05,
    parameter real MIRROR2_V = 0.000133,
    parameter real MIRROR3_V = 0.0007508,

    // Trim step, the threshold's mean rise a code from 16 to 24
    parameter real STEP1_V = 0.00273352,
    parameter real STEP2_V = 0.00365774,
    parameter real STEP3_V = 0.00452494,

    // Trim weights in steps, bits 0 to 4, and the loss of gain with the code squared
    parameter real BIT0 = 1.09652,
    parameter real BIT1 = 2.23131,
    parameter real BIT2 = 4.47429,
    parameter real BIT3 = 8.95284,
    parameter real BIT4 = 17.8805,
    parameter real COMPRESSION = 0.00292423,

    // Threshold drop while calibrating, in steps
    parameter real QUARTER = 0.240239,

    // (R4 + R5) / R4
    parameter real HYSTERESIS_RATIO = 1.04677,

    // Threshold less node A, per volt of supply from the block runs' supply
    parameter real SUPPLY_V_PER_V = -0.0004394,
    parameter real VDD_RUN_V = 3.3,

    // Supply below which the core is off, start-up and decision times
    parameter real VDD_MIN_V = 2.7,
    parameter real STARTUP_NS = 34700.0,
    parameter real DECISION_NS = 17400.0
) (
    input  real        temperature_c,
    input  real        vdd,
    input  logic [4:0] trim,
    input  logic       swap,
    input  logic       cal,
    input  logic       hold,
    output logic       cmp_logic,
    output logic       otp
);

  // A die's own offsets at 140 C, zero for the block runs' die. Both come from ratio errors
  // (emitter areas, mirror currents), so they scale with absolute temperature.
  localparam real OFFSET_REFERENCE_C = 140.0;
  localparam real KELVIN = 273.15;
  real pair_offset_v = 0.0;
  real mirror_offset_v = 0.0;

  task automatic set_offsets(input real pair_v, input real mirror_v);
    pair_offset_v = pair_v;
    mirror_offset_v = mirror_v;
  endtask

  // Quadratic through the three block runs
  function automatic real at_temperature(input real t, input real v1, input real v2, input real v3);
    return v1 * (t - T2_C) * (t - T3_C) / ((T1_C - T2_C) * (T1_C - T3_C))
         + v2 * (t - T1_C) * (t - T3_C) / ((T2_C - T1_C) * (T2_C - T3_C))
         + v3 * (t - T1_C) * (t - T2_C) / ((T3_C - T1_C) * (T3_C - T2_C));
  endfunction

  // Trim shift in steps from code 16
  function automatic real trim_steps(input logic [4:0] code);
    real weight;
    weight = BIT0 * code[0] + BIT1 * code[1] + BIT2 * code[2] + BIT3 * code[3] + BIT4 * code[4]
           - COMPRESSION * real'(code) * real'(code);
    return weight - (BIT4 - COMPRESSION * 256.0);
  endfunction

  real offset_scale;
  real v_a;
  real v_tap;
  real v_in;
  real threshold;
  real step;
  logic cmp = 1'b0;
  logic core_on = 1'b0;
  logic ladder_closed;
  logic hot;

  assign ladder_closed = !cmp || hold;

  // Core start-up
  always begin
    core_on = 1'b0;
    wait (vdd >= VDD_MIN_V);
    #(STARTUP_NS);
    if (vdd >= VDD_MIN_V) begin
      core_on = 1'b1;
      wait (vdd < VDD_MIN_V);
    end
  end

  // Comparator
  always @(temperature_c, vdd, trim, swap, cal, ladder_closed, core_on, pair_offset_v, mirror_offset_v) begin
    step = at_temperature(temperature_c, STEP1_V, STEP2_V, STEP3_V);
    v_a = at_temperature(temperature_c, A1_V, A2_V, A3_V) * (ladder_closed ? 1.0 : HYSTERESIS_RATIO);
    v_tap = at_temperature(temperature_c, TAP1_V, TAP2_V, TAP3_V);
    v_in = cal ? v_tap : v_a;
    offset_scale = (temperature_c + KELVIN) / (OFFSET_REFERENCE_C + KELVIN);

    // Swapping the mirror turns both the trim and the mirror's offset round
    threshold = at_temperature(temperature_c, BALANCE1_V, BALANCE2_V, BALANCE3_V) + pair_offset_v * offset_scale
              + (swap ? -1.0 : 1.0) * (step * trim_steps(trim)
                                        + at_temperature(temperature_c, MIRROR1_V, MIRROR2_V, MIRROR3_V)
                                        + mirror_offset_v * offset_scale)
              - (cal ? QUARTER * step : 0.0)
              + SUPPLY_V_PER_V * (vdd - VDD_RUN_V);

    // A starved pair reads cool
    hot = core_on && (v_in > threshold);
    cmp <= #(DECISION_NS) hot;
  end

  assign cmp_logic = cmp;
  assign otp = cmp || hold;

endmodule
