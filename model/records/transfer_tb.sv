`timescale 1ns/1ps

// Closed-loop transfer of the calibrated model over supply and temperature, up and back
module transfer_tb;

  localparam real PERIOD_NS = 20000.0;
  localparam int DONE_LIMIT_CYCLES = 200;
  localparam real CAL_TEMPERATURE_C = 27.0;
  localparam real SWEEP_LOW_C = -40.0;
  localparam real SWEEP_HIGH_C = 170.0;
  localparam real EDGE_LOW_C = 60.0;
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

  task automatic set_temperature(input real temperature);
    temperature_c = temperature;
    #(point_ns);
  endtask

  // The model's own trip, up from cold in coarse steps and again from the last cold point in fine steps
  task automatic find_trip(output real edge_c, output bit found);
    real temperature;
    int index;
    found = 1'b0;
    edge_c = 0.0;
    set_temperature(EDGE_LOW_C);
    if (otp) return;
    index = 0;
    temperature = EDGE_LOW_C;
    while (!otp && temperature < SWEEP_HIGH_C) begin
      index++;
      temperature = EDGE_LOW_C + index * COARSE_STEP_C;
      set_temperature(temperature);
    end
    if (!otp) return;
    set_temperature(EDGE_LOW_C);
    temperature = EDGE_LOW_C + (index - 1) * COARSE_STEP_C;
    set_temperature(temperature);
    if (otp) return;
    index = 0;
    while (!otp && index <= 2 * COARSE_STEP_C / FINE_STEP_C) begin
      index++;
      set_temperature(temperature + index * FINE_STEP_C);
    end
    if (!otp) return;
    edge_c = temperature + (index - 0.5) * FINE_STEP_C;
    found = 1'b1;
  endtask

  // The model's own release, the same way down from hot
  task automatic find_release(output real edge_c, output bit found);
    real temperature;
    int index;
    found = 1'b0;
    edge_c = 0.0;
    set_temperature(SWEEP_HIGH_C);
    if (!otp) return;
    index = 0;
    temperature = SWEEP_HIGH_C;
    while (otp && temperature > EDGE_LOW_C) begin
      index++;
      temperature = SWEEP_HIGH_C - index * COARSE_STEP_C;
      set_temperature(temperature);
    end
    if (otp) return;
    set_temperature(SWEEP_HIGH_C);
    temperature = SWEEP_HIGH_C - (index - 1) * COARSE_STEP_C;
    set_temperature(temperature);
    if (!otp) return;
    index = 0;
    while (otp && index <= 2 * COARSE_STEP_C / FINE_STEP_C) begin
      index++;
      set_temperature(temperature - index * FINE_STEP_C);
    end
    if (otp) return;
    edge_c = temperature - (index - 0.5) * FINE_STEP_C;
    found = 1'b1;
  endtask

  function automatic string edge_text(input real edge_c, input bit found);
    if (!found) return "none";
    return $sformatf("%0.4f", edge_c);
  endfunction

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
      set_temperature(CAL_TEMPERATURE_C);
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
        set_temperature(SWEEP_LOW_C + index * grid_step_c);
        $display("point: vdd %0.4f direction up temperature %0.4f otp %0d", supply, temperature_c, otp);
      end
      for (int index = grid_count; index >= 0; index--) begin
        set_temperature(SWEEP_LOW_C + index * grid_step_c);
        $display("point: vdd %0.4f direction down temperature %0.4f otp %0d", supply, temperature_c, otp);
      end

      // The model's own edges at this code and supply
      find_trip(trip_c, trip_found);
      find_release(release_c, release_found);
      $display("edges: vdd %0.4f s %0d w %0d code %0d cal_fault %0d trip_c %s release_c %s",
               supply, s, w, trim, cal_fault,
               edge_text(trip_c, trip_found), edge_text(release_c, release_found));
    end

    $display("supplies run: %0d", supply_points);
    $display("timeouts = %0d", timeouts);
    $finish;
  end

endmodule
