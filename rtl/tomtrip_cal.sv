`timescale 1ns/1ps

// Power-up calibration of the tomtrip comparator. After reset we wait for the core,
// then run a 5-bit successive-approximation search on the trim with the mirror straight
// and a second one with it swapped, and apply 16 + (s - w)/2. hold keeps OTP asserted
// until the code is applied, and a search that ends on a rail gives code 16 and cal_fault.
module tomtrip_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_logic,
    output logic [4:0] trim,
    output logic       swap,
    output logic       cal,
    output logic       hold,
    output logic       done,
    output logic       cal_fault,
    output logic [4:0] s,
    output logic [4:0] w
);

  localparam int WAIT_CYCLES = 8;
  // Five cycles a bit give the comparator three periods to decide. A balance 0.06 LSB
  // from a code boundary took 25 us at typical, longer than the single period that three
  // cycles a bit leave.
  localparam int CYCLES_PER_BIT = 5;
  localparam int SWAP_CYCLES = 2;
  localparam int APPLY_CYCLES = 4;
  localparam logic [4:0] CODE_CENTRE = 5'd16;
  localparam logic [4:0] CODE_TOP = 5'd31;

  typedef enum logic [2:0] {
    WAIT_CORE,
    STRAIGHT,
    SWAP_SETTLE,
    SWAPPED,
    APPLY,
    DONE
  } state_t;

  state_t state;
  logic [3:0] count;
  logic [4:0] trial_bit;
  logic [1:0] sync;

  // Bit decision
  logic hot;
  logic keep;
  logic last_cycle;
  logic [4:0] decided;
  logic [4:0] next_trial;

  assign hot = sync[1];
  assign keep = (state == SWAPPED) ? !hot : hot;
  assign last_cycle = (count == 4'(CYCLES_PER_BIT - 1));
  assign decided = keep ? trim : (trim & ~trial_bit);
  assign next_trial = decided | (trial_bit >> 1);

  // Applied code from s and the final swapped result
  logic rail;
  logic [5:0] sum;
  logic [4:0] applied;

  assign rail = (s == 5'd0) || (s == CODE_TOP) || (decided == 5'd0) || (decided == CODE_TOP);
  assign sum = {1'b0, s} + 6'd32 - {1'b0, decided};
  assign applied = rail ? CODE_CENTRE : sum[5:1];

  // Synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], cmp_logic};
  end

  // Sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAIT_CORE;
      count <= 4'd0;
      trial_bit <= 5'b10000;
      trim <= CODE_CENTRE;
      swap <= 1'b0;
      cal <= 1'b1;
      hold <= 1'b1;
      done <= 1'b0;
      cal_fault <= 1'b0;
      s <= 5'd0;
      w <= 5'd0;
    end else begin
      count <= count + 4'd1;
      case (state)
        WAIT_CORE: begin
          if (count == 4'(WAIT_CYCLES - 1)) begin
            state <= STRAIGHT;
            count <= 4'd0;
            trial_bit <= 5'b10000;
            trim <= CODE_CENTRE;
          end
        end

        STRAIGHT: begin
          if (last_cycle) begin
            count <= 4'd0;
            if (trial_bit == 5'b00001) begin
              state <= SWAP_SETTLE;
              s <= decided;
              trim <= CODE_CENTRE;
              swap <= 1'b1;
            end else begin
              trim <= next_trial;
              trial_bit <= trial_bit >> 1;
            end
          end
        end

        SWAP_SETTLE: begin
          if (count == 4'(SWAP_CYCLES - 1)) begin
            state <= SWAPPED;
            count <= 4'd0;
            trial_bit <= 5'b10000;
            trim <= CODE_CENTRE;
          end
        end

        SWAPPED: begin
          if (last_cycle) begin
            count <= 4'd0;
            if (trial_bit == 5'b00001) begin
              state <= APPLY;
              w <= decided;
              trim <= applied;
              cal_fault <= rail;
              swap <= 1'b0;
              cal <= 1'b0;
            end else begin
              trim <= next_trial;
              trial_bit <= trial_bit >> 1;
            end
          end
        end

        APPLY: begin
          if (count == 4'(APPLY_CYCLES - 1)) begin
            state <= DONE;
            count <= 4'd0;
            hold <= 1'b0;
            done <= 1'b1;
          end
        end

        default: begin
          count <= 4'd0;
        end
      endcase
    end
  end

endmodule
