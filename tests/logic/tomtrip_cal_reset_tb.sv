`timescale 1ns/1ps

// Reset test of tomtrip_cal: every output must be known in reset and in every cycle after it
module tomtrip_cal_reset_tb;

  localparam real PERIOD = 20000.0;
  localparam real SETTLE = 12000.0;
  localparam int RESET_CYCLES = 5;
  localparam int UNKNOWN_INPUT_CYCLES = 7;
  localparam int RUN_CYCLES = 84;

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

  // Comparator with its tap 3.25 codes above the threshold, once the core is up
  logic core_up = 1'b0;

  always @(trim or swap or core_up) begin
    if (!core_up) cmp_logic <= 1'bx;
    else if (swap) cmp_logic <= #(SETTLE) (real'(trim) > 16.0 - 3.25);
    else cmp_logic <= #(SETTLE) (real'(trim) < 16.0 + 3.25);
  end

  int unknown_outputs = 0;
  int samples = 0;

  task automatic check_known(input string phase);
    logic [21:0] outputs;
    outputs = {trim, swap, cal, hold, done, cal_fault, s, w};
    samples++;
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("unknown output %s at %0t ns: trim %b swap %b cal %b hold %b done %b cal_fault %b s %b w %b",
               phase, $realtime, trim, swap, cal, hold, done, cal_fault, s, w);
    end
  endtask

  initial begin
    rst_n = 1'bx;
    cmp_logic = 1'bx;
    #(PERIOD / 4.0);
    rst_n = 1'b0;
    #(1.0);
    check_known("at reset");
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      check_known("in reset");
    end

    // Release between edges while cmp_logic is still unknown
    #(PERIOD / 8.0);
    rst_n = 1'b1;
    check_known("at release");
    for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
      @(posedge clk);
      if (cycle == UNKNOWN_INPUT_CYCLES) core_up = 1'b1;
      #(PERIOD / 8.0);
      check_known("after release");
    end

    if (done !== 1'b1) $display("controller did not finish, done is %b", done);
    $display("samples checked: %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
