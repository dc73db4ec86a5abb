`timescale 1ns/1ps

// Model bench: tomtrip_cal calibrates the model at the corner's temperature, then the die
// temperature is swept down and up for the release and the trip with the found code.
// The model's parameters and the corner come from model_parameters.svh, written by benches/model.py.
module model_trip_tb;

  `include "model_corner.svh"

  localparam real PERIOD_NS = 20000.0;
  localparam real RESET_RELEASE_NS = 30000.0;
  localparam int DONE_LIMIT_CYCLES = 200;
  localparam real SWEEP_STEP_C = 0.005;
  // Each point waits past the comparator's decision
  localparam real POINT_NS = 50000.0;
  localparam real LOW_C = 80.0;
  localparam real HIGH_C = 170.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real temperature_c = CORNER_TEMPERATURE_C;
  real vdd = CORNER_VDD_V;
  logic cmp_logic;
  logic otp;
  logic [4:0] trim;
  logic swap;
  logic cal;
  logic hold;
  logic done;
  logic cal_fault;
  logic [4:0] s;
  logic [4:0] w;

  tomtrip_cal controller (.*);

  tomtrip_model #(
      `include "model_parameters.svh"
  ) model (
      .temperature_c(temperature_c),
      .vdd(vdd),
      .trim(trim),
      .swap(swap),
      .cal(cal),
      .hold(hold),
      .cmp_logic(cmp_logic),
      .otp(otp)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  real trip_c;
  real release_c;

  initial begin
    // Power-up and calibration
    #(RESET_RELEASE_NS) rst_n = 1'b1;
    repeat (DONE_LIMIT_CYCLES) begin
      @(posedge clk);
      if (done) break;
    end
    if (!done) begin
      $display("model bench: calibration never finished");
      $fatal(1);
    end
    #(POINT_NS);

    // Release, from above the trip downwards
    temperature_c = HIGH_C;
    #(POINT_NS);
    if (!otp) begin
      $display("model bench: OTP low at %0.1f C", HIGH_C);
      $fatal(1);
    end
    while (otp && temperature_c > LOW_C) begin
      temperature_c = temperature_c - SWEEP_STEP_C;
      #(POINT_NS);
    end
    if (otp) begin
      $display("model bench: no release above %0.1f C", LOW_C);
      $fatal(1);
    end
    release_c = temperature_c + 0.5 * SWEEP_STEP_C;

    // Trip, upwards
    while (!otp && temperature_c < HIGH_C) begin
      temperature_c = temperature_c + SWEEP_STEP_C;
      #(POINT_NS);
    end
    if (!otp) begin
      $display("model bench: no trip below %0.1f C", HIGH_C);
      $fatal(1);
    end
    trip_c = temperature_c - 0.5 * SWEEP_STEP_C;

    $display("model_code = %0d", trim);
    $display("model_code_straight = %0d", s);
    $display("model_code_swapped = %0d", w);
    $display("model_cal_fault = %0d", cal_fault);
    $display("model_trip_c = %0.4f", trip_c);
    $display("model_release_c = %0.4f", release_c);
    $finish;
  end

endmodule
