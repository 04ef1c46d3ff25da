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

  arrayramp_ctrl dut (.*);

  arrayramp_model model (
      .int_rst, .park, .sel, .a1, .a2, .g, .pshort, .cmp_clk, .trim, .half,
      .cmp, .vout, .vint
  );
