`timescale 1ns/1ps

// Self-checking testbench of tomtrip_cal around the real-number model of the analog part
module tomtrip_cal_tb;

  localparam real PERIOD = 20000.0;
  localparam int CYCLES_PER_BIT = 5;
  localparam int STRAIGHT_START = 8;
  localparam int SWAP_START = STRAIGHT_START + 5 * CYCLES_PER_BIT;
  localparam int SWAPPED_START = SWAP_START + 2;
  localparam int APPLY_START = SWAPPED_START + 5 * CYCLES_PER_BIT;
  localparam int DONE_CYCLE = APPLY_START + 4;
  localparam int LAST_CYCLE = DONE_CYCLE + 8;
  localparam int RANDOM_CASES = 32;
  localparam int SEED = 20140;

  // Release and trip of the block runs' die at code 15, where it calibrates, with a margin
  localparam real BELOW_RELEASE_C = 118.5;
  localparam real ABOVE_TRIP_C = 141.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real temperature_c = 27.0;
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

  tomtrip_cal dut (.*);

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

  always #(PERIOD / 2.0) clk = ~clk;

  // Reference die, with the same parameters and offsets, driven by the reference sequence
  real reference_temperature_c = 27.0;
  real reference_vdd = 3.3;
  logic [4:0] reference_trim = 5'd16;
  logic reference_swap = 1'b0;
  logic reference_cal = 1'b1;
  logic reference_hold = 1'b1;
  logic reference_cmp;
  logic reference_otp;

  tomtrip_model reference (
      .temperature_c(reference_temperature_c),
      .vdd(reference_vdd),
      .trim(reference_trim),
      .swap(reference_swap),
      .cal(reference_cal),
      .hold(reference_hold),
      .cmp_logic(reference_cmp),
      .otp(reference_otp)
  );

  // Reference sequence
  int straight_trials[5];
  int swapped_trials[5];
  logic [9:0] decisions;
  int expected_s;
  int expected_w;
  int expected_code;
  logic expected_fault;
  logic expected_otp;

  // The reference die's decision at one setting, read well after its decision time
  task automatic reference_read(input int code, input logic swapped, input logic calibrating,
                                input logic held);
    reference_trim = code[4:0];
    reference_swap = swapped;
    reference_cal = calibrating;
    reference_hold = held;
    #(2.0 * reference.DECISION_NS);
  endtask

  task automatic reference_sequence(input real temperature, input real supply, input real pair_v,
                                    input real mirror_v);
    int trial;
    reference_temperature_c = temperature;
    reference_vdd = supply;
    reference.set_offsets(pair_v, mirror_v);

    // Straight search keeps a bit on hot
    expected_s = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      trial = expected_s | (1 << bit_index);
      straight_trials[4 - bit_index] = trial;
      reference_read(trial, 1'b0, 1'b1, 1'b1);
      decisions[9 - (4 - bit_index)] = reference_cmp;
      if (reference_cmp) expected_s = trial;
    end

    // Swapped search keeps a bit on cold
    expected_w = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      trial = expected_w | (1 << bit_index);
      swapped_trials[4 - bit_index] = trial;
      reference_read(trial, 1'b1, 1'b1, 1'b1);
      decisions[4 - (4 - bit_index)] = reference_cmp;
      if (!reference_cmp) expected_w = trial;
    end

    expected_fault = (expected_s == 0 || expected_s == 31 || expected_w == 0 || expected_w == 31);
    expected_code = expected_fault ? 16 : (expected_s + 32 - expected_w) >> 1;

    // Applied code, first with hold high as in the apply step, so that the ladder starts closed
    reference_read(expected_code, 1'b0, 1'b0, 1'b1);
    reference_read(expected_code, 1'b0, 1'b0, 1'b0);
    expected_otp = reference_otp;
  endtask

  // Checks
  int failures = 0;
  int reported = 0;
  int case_index = 0;

  task automatic fail(input string what);
    failures++;
    if (reported < 20) begin
      $display("FAIL case %0d at %0t ns: %s", case_index, $realtime, what);
      reported++;
    end
  endtask

  task automatic check(input string name, input int seen, input int wanted, input int cycle);
    if (seen !== wanted) fail($sformatf("%s is %0d, expected %0d, %0d cycles after release",
                                        name, seen, wanted, cycle));
  endtask

  task automatic check_bit(input string name, input logic seen, input logic wanted, input int cycle);
    if (seen !== wanted) fail($sformatf("%s is %b, expected %b, %0d cycles after release",
                                        name, seen, wanted, cycle));
  endtask

  // Expected outputs k clock edges after reset release
  task automatic check_cycle(input int cycle);
    int want_trim;
    logic want_swap, want_cal, want_hold, want_done, want_fault;
    int want_s, want_w;
    want_trim = 16;
    want_swap = 1'b0;
    want_cal = 1'b1;
    want_hold = 1'b1;
    want_done = 1'b0;
    want_fault = 1'b0;
    want_s = (cycle >= SWAP_START) ? expected_s : 0;
    want_w = (cycle >= APPLY_START) ? expected_w : 0;
    if (cycle >= STRAIGHT_START && cycle < SWAP_START) begin
      want_trim = straight_trials[(cycle - STRAIGHT_START) / CYCLES_PER_BIT];
    end else if (cycle >= SWAP_START && cycle < SWAPPED_START) begin
      want_swap = 1'b1;
    end else if (cycle >= SWAPPED_START && cycle < APPLY_START) begin
      want_trim = swapped_trials[(cycle - SWAPPED_START) / CYCLES_PER_BIT];
      want_swap = 1'b1;
    end else if (cycle >= APPLY_START) begin
      want_trim = expected_code;
      want_cal = 1'b0;
      want_fault = expected_fault;
      want_hold = (cycle < DONE_CYCLE);
      want_done = (cycle >= DONE_CYCLE);
    end
    check("trim", int'(trim), want_trim, cycle);
    check_bit("swap", swap, want_swap, cycle);
    check_bit("cal", cal, want_cal, cycle);
    check_bit("hold", hold, want_hold, cycle);
    check_bit("done", done, want_done, cycle);
    check_bit("cal_fault", cal_fault, want_fault, cycle);
    check("s", int'(s), want_s, cycle);
    check("w", int'(w), want_w, cycle);
    check_bit("otp", otp, want_hold ? 1'b1 : expected_otp, cycle);
  endtask

  // Reset state, checked while rst_n is low
  task automatic check_reset_state();
    check("trim in reset", int'(trim), 16, -1);
    check_bit("swap in reset", swap, 1'b0, -1);
    check_bit("cal in reset", cal, 1'b1, -1);
    check_bit("hold in reset", hold, 1'b1, -1);
    check_bit("done in reset", done, 1'b0, -1);
    check_bit("cal_fault in reset", cal_fault, 1'b0, -1);
    check("s in reset", int'(s), 0, -1);
    check("w in reset", int'(w), 0, -1);
    check_bit("otp in reset", otp, 1'b1, -1);
  endtask

  // Coverage of the cases, counted from the reference
  int straight_rail = 0;
  int swapped_rail = 0;
  int both_rails = 0;
  int near_rail = 0;
  int applied_edge = 0;
  int hot_after_done = 0;
  int cold_after_done = 0;

  task automatic count_coverage();
    logic straight_at_rail, swapped_at_rail;
    straight_at_rail = (expected_s == 0 || expected_s == 31);
    swapped_at_rail = (expected_w == 0 || expected_w == 31);
    if (straight_at_rail && !swapped_at_rail) straight_rail++;
    if (swapped_at_rail && !straight_at_rail) swapped_rail++;
    if (straight_at_rail && swapped_at_rail) both_rails++;
    if (!expected_fault && (expected_s == 1 || expected_s == 30 || expected_w == 1 || expected_w == 30))
      near_rail++;
    if (!expected_fault && (expected_code <= 2 || expected_code >= 29)) applied_edge++;
    if (expected_otp) hot_after_done++;
    else cold_after_done++;
  endtask

  // One power-up and calibration, optionally reset again after reset_cycle cycles.
  // known_otp is 0 or 1 where the die temperature alone fixes OTP, and -1 elsewhere.
  task automatic run_case(input string group, input real temperature, input real supply,
                          input real pair_v, input real mirror_v, input int known_otp,
                          input int reset_cycle);
    int done_cycle;
    int hold_cycle;
    case_index++;
    reference_sequence(temperature, supply, pair_v, mirror_v);
    if (known_otp >= 0) check("reference otp", int'(expected_otp), known_otp, -1);
    count_coverage();

    // Power down, then power up at the die temperature
    rst_n = 1'b0;
    vdd = 0.0;
    #(2.0 * PERIOD);
    temperature_c = temperature;
    model.set_offsets(pair_v, mirror_v);
    vdd = supply;
    #(PERIOD);
    check_reset_state();
    @(negedge clk);
    #(PERIOD / 8.0);
    rst_n = 1'b1;

    // Reset again in mid-search, with the supply up
    if (reset_cycle > 0) begin
      check_cycle(0);
      for (int cycle = 1; cycle <= reset_cycle; cycle++) begin
        @(posedge clk);
        #(PERIOD / 8.0);
        check_cycle(cycle);
      end
      #(PERIOD / 8.0);
      rst_n = 1'b0;
      #(1.0);
      check_reset_state();
      #(2.0 * PERIOD);
      check_reset_state();
      @(negedge clk);
      #(PERIOD / 8.0);
      rst_n = 1'b1;
    end

    done_cycle = -1;
    hold_cycle = -1;
    check_cycle(0);
    for (int cycle = 1; cycle <= LAST_CYCLE; cycle++) begin
      @(posedge clk);
      #(PERIOD / 8.0);
      if (done && done_cycle < 0) done_cycle = cycle;
      if (!hold && hold_cycle < 0) hold_cycle = cycle;
      check_cycle(cycle);
    end
    check("cycles to done", done_cycle, DONE_CYCLE, -1);
    check("cycles to hold release", hold_cycle, DONE_CYCLE, -1);

    $display("case %0d %s: temperature %0.3f vdd %0.3f pair_mv %0.3f mirror_mv %0.3f trials %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d decisions %b gives s %0d w %0d code %0d fault %0d otp %0d",
             case_index, group, temperature, supply, 1000.0 * pair_v, 1000.0 * mirror_v,
             straight_trials[0], straight_trials[1], straight_trials[2], straight_trials[3],
             straight_trials[4], swapped_trials[0], swapped_trials[1], swapped_trials[2],
             swapped_trials[3], swapped_trials[4], decisions, s, w, trim, cal_fault, otp);
  endtask

  task automatic check_covered(input string what, input int count);
    $display("covered %s: %0d", what, count);
    if (count == 0) fail($sformatf("no case covers %s", what));
  endtask

  integer random_seed;
  real random_temperature;
  real random_supply;
  real random_pair;
  real random_mirror;

  initial begin
    random_seed = SEED;

    // Reference die up before its first decision
    #(2.0 * reference.STARTUP_NS);

    // Power-up across the temperature range, block runs' die, 3.3 V
    run_case("temperature", -40.0, 3.3, 0.0, 0.0, 0, 0);
    run_case("temperature", -10.0, 3.3, 0.0, 0.0, 0, 0);
    run_case("temperature", 27.0, 3.3, 0.0, 0.0, 0, 0);
    run_case("temperature", 85.0, 3.3, 0.0, 0.0, 0, 0);
    run_case("temperature", BELOW_RELEASE_C, 3.3, 0.0, 0.0, 0, 0);
    run_case("temperature", 125.0, 3.3, 0.0, 0.0, 0, 0);
    run_case("temperature", 130.0, 3.3, 0.0, 0.0, 0, 0);
    run_case("temperature", 138.0, 3.3, 0.0, 0.0, 0, 0);
    run_case("temperature", ABOVE_TRIP_C, 3.3, 0.0, 0.0, 1, 0);
    run_case("temperature", 150.0, 3.3, 0.0, 0.0, 1, 0);
    run_case("temperature", 160.0, 3.3, 0.0, 0.0, 1, 0);

    // Both supply ends
    run_case("supply", -40.0, 3.0, 0.0, 0.0, 0, 0);
    run_case("supply", 27.0, 3.0, 0.0, 0.0, 0, 0);
    run_case("supply", 130.0, 3.0, 0.0, 0.0, 0, 0);
    run_case("supply", 150.0, 3.0, 0.0, 0.0, 1, 0);
    run_case("supply", 160.0, 3.0, 0.0, 0.0, 1, 0);
    run_case("supply", -40.0, 3.6, 0.0, 0.0, 0, 0);
    run_case("supply", 27.0, 3.6, 0.0, 0.0, 0, 0);
    run_case("supply", 130.0, 3.6, 0.0, 0.0, 0, 0);
    run_case("supply", 150.0, 3.6, 0.0, 0.0, 1, 0);
    run_case("supply", 160.0, 3.6, 0.0, 0.0, 1, 0);

    // Pair offsets near both rails and beyond them
    run_case("rails", 27.0, 3.3, -0.0557, 0.0000, -1, 0);
    run_case("rails", 27.0, 3.3, -0.0592, 0.0000, -1, 0);
    run_case("rails", 27.0, 3.3, -0.0688, 0.0000, -1, 0);
    run_case("rails", 27.0, 3.3, -0.1789, 0.0000, -1, 0);
    run_case("rails", 27.0, 3.3, 0.0509, 0.0000, -1, 0);
    run_case("rails", 27.0, 3.3, 0.0537, 0.0000, -1, 0);
    run_case("rails", 27.0, 3.3, 0.0619, 0.0000, -1, 0);
    run_case("rails", 27.0, 3.3, 0.1789, 0.0000, -1, 0);
    run_case("rails", -40.0, 3.0, -0.1010, 0.0000, -1, 0);
    run_case("rails", -40.0, 3.0, 0.0921, 0.0000, -1, 0);
    run_case("rails", -40.0, 3.0, 0.1010, 0.0000, -1, 0);
    run_case("rails", 160.0, 3.6, -0.0734, 0.0000, -1, 0);
    run_case("rails", 160.0, 3.6, -0.0811, 0.0000, -1, 0);
    run_case("rails", 160.0, 3.6, 0.0663, 0.0000, -1, 0);

    // Mirror offsets that carry both searches to one rail, and of both signs in range
    run_case("mirror", 27.0, 3.3, 0.0000, 0.0688, -1, 0);
    run_case("mirror", 27.0, 3.3, 0.0000, -0.0688, -1, 0);
    run_case("mirror", 27.0, 3.3, 0.0165, 0.0041, -1, 0);
    run_case("mirror", 27.0, 3.3, 0.0165, -0.0041, -1, 0);

    // Reset in the straight and in the swapped search, then a whole calibration
    run_case("reset", 27.0, 3.3, 0.0150, -0.0012, -1, STRAIGHT_START + 12);
    run_case("reset", 130.0, 3.3, -0.0200, 0.0008, -1, SWAPPED_START + 13);

    // Seeded random dice, offsets past both rails
    for (int index = 0; index < RANDOM_CASES; index++) begin
      random_temperature = real'($unsigned($random(random_seed)) % 2001) / 10.0 - 40.0;
      random_supply = 3.0 + real'($unsigned($random(random_seed)) % 601) / 1000.0;
      random_pair = (real'($unsigned($random(random_seed)) % 1201) - 600.0) / 10000.0;
      random_mirror = (real'($unsigned($random(random_seed)) % 601) - 300.0) / 100000.0;
      run_case("random", random_temperature, random_supply, random_pair, random_mirror, -1, 0);
    end

    // Coverage
    check_covered("a straight search at a rail", straight_rail);
    check_covered("a swapped search at a rail", swapped_rail);
    check_covered("both searches at a rail", both_rails);
    check_covered("a search a code from a rail", near_rail);
    check_covered("an applied code within 2 of a rail", applied_edge);
    check_covered("OTP high after done", hot_after_done);
    check_covered("OTP low after done", cold_after_done);

    $display("cases run: %0d", case_index);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog
  initial begin
    #(2000.0 * 1000.0 * 1000.0);
    $display("testbench timed out");
    $fatal(1);
  end

endmodule
