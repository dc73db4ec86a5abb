`timescale 1ns/1ps

// Closed-loop transfer of the calibrated model over supply and temperature, up and back
module transfer_tb;

  localparam real PERIOD_NS = 20000.0;
  localparam int DONE_LIMIT_CYCLES = 200;
  localparam real CAL_TEMPERATURE_C = 27.0;
  localparam real SWEEP_LOW_C = -40.0;
  localparam real SWEEP_HIGH_C = 170.0;
  localparam real EDGE_LOW_C = 60.0;
  localparam real EDGE_HIGH_C = SWEEP_HIGH_C;
  localparam real COARSE_STEP_C = 0.5;
  localparam real FINE_STEP_C = 0.001;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real temperature_c = CAL_TEMPERATURE_C;
  real vdd = 0.0;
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

  tomtrip_model model (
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

  // Grid from plusargs
  real supply_low_v = 3.0;
  real supply_high_v = 3.6;
  int supply_points = 13;
  real grid_step_c = 0.1;
  real pair_v = 0.0;
  real mirror_v = 0.0;
  real point_ns;

  task automatic set_temperature(input int which, input real temperature);
    temperature_c = temperature;
    #(point_ns);
  endtask

  function automatic logic otp_of(input int which);
    return otp;
  endfunction

  `include "edges.svh"

  real supply;
  real trip_c;
  real release_c;
  bit trip_found;
  bit release_found;
  int grid_count;
  int timeouts = 0;

  initial begin
    void'($value$plusargs("supply_low_v=%f", supply_low_v));
    void'($value$plusargs("supply_high_v=%f", supply_high_v));
    void'($value$plusargs("supply_points=%d", supply_points));
    void'($value$plusargs("grid_step_c=%f", grid_step_c));
    void'($value$plusargs("pair_v=%f", pair_v));
    void'($value$plusargs("mirror_v=%f", mirror_v));
    point_ns = 2.0 * model.DECISION_NS;
    grid_count = $rtoi((SWEEP_HIGH_C - SWEEP_LOW_C) / grid_step_c + 0.5);
    $display("settings: supply %0.3f to %0.3f V in %0d points, grid %0.3f C, pair_mv %0.4f mirror_mv %0.4f",
             supply_low_v, supply_high_v, supply_points, grid_step_c, 1000.0 * pair_v, 1000.0 * mirror_v);

    for (int point = 0; point < supply_points; point++) begin
      supply = (supply_points == 1) ? supply_low_v
             : supply_low_v + point * (supply_high_v - supply_low_v) / (supply_points - 1);

      // Power-up and calibration at 27 C
      rst_n = 1'b0;
      vdd = 0.0;
      #(2.0 * PERIOD_NS);
      model.set_offsets(pair_v, mirror_v);
      set_temperature(0, CAL_TEMPERATURE_C);
      vdd = supply;
      @(negedge clk);
      rst_n = 1'b1;
      repeat (DONE_LIMIT_CYCLES) begin
        @(posedge clk);
        if (done) break;
      end
      if (!done) begin
        timeouts++;
        $display("supply %0.4f: calibration never finished", supply);
        continue;
      end
      #(point_ns);

      // Grid, from -40 C up to 170 C and back
      for (int index = 0; index <= grid_count; index++) begin
        set_temperature(0, SWEEP_LOW_C + index * grid_step_c);
        $display("point: vdd %0.4f direction up temperature %0.4f otp %0d", supply, temperature_c, otp);
      end
      for (int index = grid_count; index >= 0; index--) begin
        set_temperature(0, SWEEP_LOW_C + index * grid_step_c);
        $display("point: vdd %0.4f direction down temperature %0.4f otp %0d", supply, temperature_c, otp);
      end

      // The model's own edges at this code and supply
      find_edge(0, 1'b1, trip_c, trip_found);
      find_edge(0, 1'b0, release_c, release_found);
      $display("edges: vdd %0.4f s %0d w %0d code %0d cal_fault %0d trip_c %s release_c %s",
               supply, s, w, trim, cal_fault,
               edge_text(trip_c, trip_found), edge_text(release_c, release_found));
    end

    $display("supplies run: %0d", supply_points);
    $display("timeouts = %0d", timeouts);
    $finish;
  end

endmodule
