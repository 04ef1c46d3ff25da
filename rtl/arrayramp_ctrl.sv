// arrayramp calibration and phase control

`timescale 1ns / 1ps

module arrayramp_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rst,
    input  logic       intg,
    input  logic [1:0] ch,
    input  logic [2:0] gain,
    input  logic       cmp,
    output logic       int_rst,
    output logic       park,
    output logic       cal,
    output logic [3:0] sel,
    output logic       a1,
    output logic       a2,
    output logic [2:0] g,
    output logic       pshort,
    output logic       cmp_clk,
    output logic [5:0] trim,
    output logic       half,
    output logic       cal_done
);

  typedef enum logic [1:0] {
    START   = 2'd0,
    SEARCH  = 2'd1,
    IDLE    = 2'd2,
    CONVERT = 2'd3
  } mode_t;

  localparam logic [5:0] RESET_CODE = 6'd32;

  mode_t      mode, mode_next;
  logic [3:0] cycle, cycle_next;
  logic [5:0] trial, trial_next;
  logic [5:0] code, code_next;
  logic       rst_low, rst_low_next;

  // next state
  always_comb begin
    mode_next    = mode;
    cycle_next   = cycle;
    trial_next   = trial;
    code_next    = code;
    rst_low_next = rst_low;

    case (mode)
      // The first edge after release only aligns the search to the clock.
      START: mode_next = SEARCH;

      // Track rst through the search too, so that a rise in the first cycle
      // after cal_done still starts the first conversion.
      SEARCH: begin
        cycle_next   = cycle + 4'd1;
        rst_low_next = !rst;
        if (cycle == 4'd15) begin
          if (cmp) code_next = code_next & ~trial;
          trial_next = trial >> 1;
          code_next  = code_next | trial_next;
          if (trial == 6'b000001) mode_next = IDLE;
        end
      end

      // wait for rst low, then high
      IDLE: begin
        if (!rst) rst_low_next = 1'b1;
        else if (rst_low) mode_next = CONVERT;
      end

      default: ;
    endcase
  end

  // state registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode    <= START;
      cycle   <= 4'd0;
      trial   <= 6'b100000;
      code    <= RESET_CODE;
      rst_low <= 1'b0;
    end else begin
      mode    <= mode_next;
      cycle   <= cycle_next;
      trial   <= trial_next;
      code    <= code_next;
      rst_low <= rst_low_next;
    end
  end

  // registered outputs
  // Flops, not a decode of the counter, drive cmp_clk and pshort so that a
  // counter transition can never fire the comparator.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal      <= 1'b1;
      park     <= 1'b1;
      pshort   <= 1'b1;
      cmp_clk  <= 1'b0;
      half     <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      cal      <= mode_next == START || mode_next == SEARCH;
      park     <= mode_next != CONVERT;
      pshort   <= !(mode_next == SEARCH && cycle_next >= 4'd2);
      cmp_clk  <= mode_next == SEARCH && cycle_next == 4'd15;
      half     <= mode_next == SEARCH;
      cal_done <= mode_next == IDLE || mode_next == CONVERT;
    end
  end

  assign trim = code;

  // phase decode
  // These follow the rst and intg pins without a clock, because the sample
  // order and delays come from the analog delay cells. a1 is the exact
  // complement of int_rst, so both edges leave through matched paths.
  assign int_rst = park | rst;
  assign a1      = ~(park | rst);
  assign a2      = ~(park | rst | intg);

  // channel and gain
  // Both are taken while rst is high and held from its fall, so that a host
  // which sets up the next conversion during hold leaves the held output alone.
  logic [1:0] ch_held;
  logic [2:0] gain_held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ch_held   <= 2'd0;
      gain_held <= 3'd0;
    end else if (rst) begin
      ch_held   <= ch;
      gain_held <= gain;
    end
  end

  always_comb begin
    sel = 4'b0000;
    if (!park) sel[ch_held] = 1'b1;
  end

  assign g = park ? 3'b000 : gain_held;

endmodule
