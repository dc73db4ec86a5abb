`timescale 1ns/1ps

// Trip and release over seeded die offsets, each die powered up and calibrated at 27 C and 3.3 V
module trip_spread_tb;

  localparam real PERIOD_NS = 20000.0;
  localparam int DONE_LIMIT_CYCLES = 200;
  localparam real CAL_TEMPERATURE_C = 27.0;
  localparam real VDD_V = 3.3;
  localparam real EDGE_LOW_C = 60.0;
  localparam real EDGE_HIGH_C = 200.0;
  localparam real COARSE_STEP_C = 0.5;
  localparam real FINE_STEP_C = 0.005;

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

  // The same die left at code 16, for its trip before calibration
  real open_temperature_c = CAL_TEMPERATURE_C;
  logic open_cmp;
  logic open_otp;

  tomtrip_model open_die (
      .temperature_c(open_temperature_c),
      .vdd(VDD_V),
      .trim(5'd16),
      .swap(1'b0),
      .cal(1'b0),
      .hold(1'b0),
      .cmp_logic(open_cmp),
      .otp(open_otp)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // Run settings from plusargs
  int dies = 1000;
  int seed = 1;
  real pair_sigma_uv = 16000.0;
  real mirror_sigma_uv = 1000.0;
  real point_ns;

  real pair_v;
  real mirror_v;

  task automatic set_temperature(input int which, input real temperature);
    if (which == 0) begin
      temperature_c = temperature;
    end else begin
      open_temperature_c = temperature;
    end
    #(point_ns);
  endtask

  function automatic logic otp_of(input int which);
    return (which == 0) ? otp : open_otp;
  endfunction

  `include "edges.svh"

  int random_seed;
  int timeouts = 0;
  real trip_c;
  real release_c;
  real open_trip_c;
  bit trip_found;
  bit release_found;
  bit open_found;

  initial begin
    void'($value$plusargs("dies=%d", dies));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("pair_sigma_uv=%f", pair_sigma_uv));
    void'($value$plusargs("mirror_sigma_uv=%f", mirror_sigma_uv));
    point_ns = 2.0 * model.DECISION_NS;
    random_seed = seed;
    $display("settings: dies %0d seed %0d pair_sigma_uv %0.1f mirror_sigma_uv %0.1f",
             dies, seed, pair_sigma_uv, mirror_sigma_uv);

    for (int die = 1; die <= dies; die++) begin
      pair_v = 1.0e-6 * $dist_normal(random_seed, 0, int'(pair_sigma_uv));
      mirror_v = 1.0e-6 * $dist_normal(random_seed, 0, int'(mirror_sigma_uv));
      model.set_offsets(pair_v, mirror_v);
      open_die.set_offsets(pair_v, mirror_v);

      // Power-up and calibration
      rst_n = 1'b0;
      vdd = 0.0;
      #(2.0 * PERIOD_NS);
      set_temperature(0, CAL_TEMPERATURE_C);
      vdd = VDD_V;
      @(negedge clk);
      rst_n = 1'b1;
      repeat (DONE_LIMIT_CYCLES) begin
        @(posedge clk);
        if (done) break;
      end
      if (!done) begin
        timeouts++;
        $display("die %0d: calibration never finished", die);
        continue;
      end
      #(point_ns);

      // Calibrated trip and release, then the trip at code 16
      find_edge(0, 1'b1, trip_c, trip_found);
      find_edge(0, 1'b0, release_c, release_found);
      find_edge(1, 1'b1, open_trip_c, open_found);

      $display("die %0d: pair_mv %0.4f mirror_mv %0.4f s %0d w %0d code %0d cal_fault %0d trip_c %s release_c %s open_trip_c %s",
               die, 1000.0 * pair_v, 1000.0 * mirror_v, s, w, trim, cal_fault,
               edge_text(trip_c, trip_found), edge_text(release_c, release_found),
               edge_text(open_trip_c, open_found));
    end

    $display("dies run: %0d", dies);
    $display("timeouts = %0d", timeouts);
    $finish;
  end

endmodule
