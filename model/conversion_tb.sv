// arrayramp model conversions

`timescale 1ns / 1ps

module conversion_tb;

  // parameters measured at the corner, written by the model bench
  `include "model_params.svh"

  logic       int_rst = 1'b1;
  logic       park = 1'b1;
  logic [3:0] sel = 4'b0000;
  logic       a1 = 1'b0;
  logic       a2 = 1'b0;
  logic [2:0] g = 3'd0;
  logic       pshort = 1'b1;
  logic       cmp_clk = 1'b0;
  logic [5:0] trim = P_TRIM_CODE;
  logic       half = 1'b0;
  logic       cmp;
  real        vout, vint;

  arrayramp_model #(
      .VCM_INT(P_VCM_INT),
      .V_SENSE(P_V_SENSE),
      .C_INT(P_C_INT),
      .VOS_INT(P_VOS_INT),
      .GBW_INT(P_GBW_INT),
      .GBW_AMP(P_GBW_AMP),
      .I_LEAK(P_I_LEAK),
      .D_SAMPLE(P_D_SAMPLE),
      .GAIN0(P_GAIN0),
      .GAIN1(P_GAIN1),
      .GAIN2(P_GAIN2),
      .GAIN3(P_GAIN3),
      .GAIN4(P_GAIN4),
      .GAIN5(P_GAIN5),
      .GAIN6(P_GAIN6),
      .GAIN7(P_GAIN7),
      .VOS_OTA(P_VOS_OTA),
      .TRIM_STEP(P_TRIM_STEP),
      .TRIM_HALF(P_TRIM_HALF),
      .A_OPEN(P_A_OPEN),
      .VOS_CMP(P_VOS_CMP),
      .VOUT_MAX(P_VOUT_MAX)
  ) dut (.*);

  string  plan_file;
  integer plan, fields, count;
  integer channel, code;
  real    resistance, t_reset, t_int, t_hold;

  // Each line of the plan is one conversion: channel, sensor resistance in
  // Ohm, gain code, then reset, integration and hold times in ns. The sensor
  // and the channel are set where the logic takes them, T_SEL after the
  // reset begins.
  initial begin
    if (!$value$plusargs("plan=%s", plan_file)) plan_file = "conversions.txt";
    plan = $fopen(plan_file, "r");
    if (plan == 0) begin
      $display("error: no plan file %s", plan_file);
      $finish(1);
    end

    #(P_T_START_NS);
    count = 0;
    while (!$feof(plan)) begin
      fields = $fscanf(plan, "%d %f %d %f %f %f\n", channel, resistance, code, t_reset, t_int, t_hold);
      if (fields != 6) begin
        if (fields > 0 || !$feof(plan)) begin
          $display("error: plan line %0d has %0d fields, not 6", count + 1, fields);
          $finish(1);
        end
        break;
      end
      count++;

      // reset, with the next channel and gain taken
      int_rst = 1'b1;
      a1 = 1'b0;
      a2 = 1'b0;
      #(P_T_SEL_NS);
      dut.r_sense[channel] = resistance;
      park = 1'b0;
      sel = 4'b0001 << channel;
      g = code[2:0];
      #(t_reset - P_T_SEL_NS);

      // integrate, then hold
      int_rst = 1'b0;
      a1 = 1'b1;
      #(t_int);
      a2 = 1'b1;
      #(t_hold - 50.0);
      $display("vout%0d = %.9e", count, vout);
      #(50.0);
    end
    $display("conversions = %0d", count);
    $finish;
  end

endmodule
