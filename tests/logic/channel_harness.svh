// arrayramp_ctrl and the channel model, wired for a testbench

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       rst = 1'b0;
  logic       intg = 1'b0;
  logic [1:0] ch = 2'd0;
  logic [2:0] gain = 3'd0;

  logic       int_rst, park, cal, a1, a2, pshort, cmp_clk, half, cal_done, cmp;
  logic [3:0] sel;
  logic [2:0] g;
  logic [5:0] trim;
  real        vout, vint;

  // model parameters of one corner
  // The scripts pass the corner's file from model/params in MODEL_PARAMS.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model_params.svh"
`endif
  `include `MODEL_PARAMS

  arrayramp_ctrl dut (.*);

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
  ) model (
      .int_rst, .park, .sel, .a1, .a2, .g, .pshort, .cmp_clk, .trim, .half,
      .cmp, .vout, .vint
  );
