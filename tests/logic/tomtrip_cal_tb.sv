`timescale 1ns/1ps

// Self-checking testbench of tomtrip_cal around a behavioural comparator
module tomtrip_cal_tb;

  localparam real PERIOD = 20000.0;
  localparam real SETTLE = 12000.0;
  localparam int CYCLES_PER_BIT = 5;
  localparam int STRAIGHT_START = 8;
  localparam int SWAP_START = STRAIGHT_START + 5 * CYCLES_PER_BIT;
  localparam int SWAPPED_START = SWAP_START + 2;
  localparam int APPLY_START = SWAPPED_START + 5 * CYCLES_PER_BIT;
  localparam int DONE_CYCLE = APPLY_START + 4;
  localparam int LAST_CYCLE = DONE_CYCLE + 8;
  localparam int RANDOM_CASES = 24;
  localparam int SEED = 20140;

  logic clk = 1'b0;
  logic rst_n;
  logic cmp_logic;
  logic [4:0] trim;
  logic swap;
  logic cal;
  logic hold;
  logic done;
  logic cal_fault;
  logic [4:0] s;
  logic [4:0] w;

  tomtrip_cal dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  // Behavioural comparator in trim codes
  real distance = 0.0;
  real mirror = 0.0;

  function automatic logic hot_at(int code, logic swapped, real tap_distance, real mirror_offset);
    if (swapped) return real'(code) > 16.0 - tap_distance - mirror_offset;
    return real'(code) < 16.0 + tap_distance - mirror_offset;
  endfunction

  // The comparator settles within SETTLE of a trim or swap change.
  always @(trim or swap or distance or mirror) begin
    cmp_logic <= #(SETTLE) hot_at(int'(trim), swap, distance, mirror);
  end

  // Reference sequence
  int straight_trials[5];
  int swapped_trials[5];
  int expected_s;
  int expected_w;
  int expected_code;
  logic expected_fault;

  task automatic reference(input real tap_distance, input real mirror_offset);
    int trial;
    expected_s = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      trial = expected_s | (1 << bit_index);
      straight_trials[4 - bit_index] = trial;
      if (hot_at(trial, 1'b0, tap_distance, mirror_offset)) expected_s = trial;
    end
    expected_w = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      trial = expected_w | (1 << bit_index);
      swapped_trials[4 - bit_index] = trial;
      if (!hot_at(trial, 1'b1, tap_distance, mirror_offset)) expected_w = trial;
    end
    expected_fault = (expected_s == 0 || expected_s == 31 || expected_w == 0 || expected_w == 31);
    expected_code = expected_fault ? 16 : (expected_s + 32 - expected_w) >> 1;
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
  endtask

  // Reset state, checked while rst_n is low
  task automatic check_reset_state();
    check("trim in reset", int'(trim), 16, -1);
    check_bit("swap in reset", swap, 1'b0, -1);
    check_bit("cal in reset", cal, 1'b1, -1);
    check_bit("hold in reset", hold, 1'b1, -1);
    check_bit("done in reset", done, 1'b0, -1);
    check_bit("cal_fault in reset", cal_fault, 1'b0, -1);
  endtask

  // One calibration from reset, with optional known answers
  task automatic run_case(input real tap_distance, input real mirror_offset, input bit known,
                          input int known_s, input int known_w, input int known_code,
                          input bit known_fault);
    int done_cycle;
    int hold_cycle;
    case_index++;
    distance = tap_distance;
    mirror = mirror_offset;
    reference(tap_distance, mirror_offset);
    if (known) begin
      check("reference s", expected_s, known_s, -1);
      check("reference w", expected_w, known_w, -1);
      check("reference code", expected_code, known_code, -1);
      check_bit("reference fault", expected_fault, known_fault, -1);
    end

    rst_n = 1'b0;
    #(3.0 * PERIOD);
    check_reset_state();
    @(negedge clk);
    #(PERIOD / 8.0);
    rst_n = 1'b1;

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

    $display("case %0d: distance %0.6f mirror %0.6f gives s %0d w %0d code %0d fault %0d",
             case_index, tap_distance, mirror_offset, s, w, trim, cal_fault);
  endtask

  // Reset in the middle of a search must restart the sequence at once
  task automatic check_reset_mid_search();
    case_index++;
    distance = 5.5;
    mirror = -1.25;
    rst_n = 1'b0;
    #(2.0 * PERIOD);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (30) @(posedge clk);
    #(PERIOD / 4.0);
    rst_n = 1'b0;
    #(1.0);
    check_reset_state();
    check("s in reset", int'(s), 0, -1);
    check("w in reset", int'(w), 0, -1);
  endtask

  integer random_seed;
  real random_distance;
  real random_mirror;

  initial begin
    rst_n = 1'b0;
    random_seed = SEED;

    // Known answers shared with the calibration reference
    run_case(3.25, 1.5, 1'b1, 17, 11, 19, 1'b0);
    run_case(-4.25, 0.0, 1'b1, 11, 20, 11, 1'b0);
    run_case(2.5, 1.0, 1'b1, 17, 12, 18, 1'b0);
    run_case(-2.5, 1.0, 1'b1, 12, 17, 13, 1'b0);
    run_case(0.0, 0.0, 1'b1, 15, 16, 15, 1'b0);
    run_case(0.5, 0.0, 1'b1, 16, 15, 16, 1'b0);

    // Offsets beyond range in one search and in both
    run_case(10.0, -8.0, 1'b1, 31, 14, 16, 1'b1);
    run_case(-10.0, -8.0, 1'b1, 13, 31, 16, 1'b1);
    run_case(20.0, 0.0, 1'b1, 31, 0, 16, 1'b1);
    run_case(0.0, 20.0, 1'b1, 0, 0, 16, 1'b1);
    run_case(-20.0, 0.0, 1'b1, 0, 31, 16, 1'b1);

    // Mirror offset of both signs
    run_case(-4.25, 2.5, 1'b0, 0, 0, 0, 1'b0);
    run_case(-4.25, -2.5, 1'b0, 0, 0, 0, 1'b0);
    run_case(7.75, 3.5, 1'b0, 0, 0, 0, 1'b0);

    check_reset_mid_search();
    run_case(5.5, -1.25, 1'b0, 0, 0, 0, 1'b0);

    // Seeded random cases
    for (int index = 0; index < RANDOM_CASES; index++) begin
      random_distance = (real'($unsigned($random(random_seed)) % 2801) - 1400.0) / 100.0;
      random_mirror = (real'($unsigned($random(random_seed)) % 801) - 400.0) / 100.0;
      run_case(random_distance, random_mirror, 1'b0, 0, 0, 0, 1'b0);
    end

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
