// arrayramp_ctrl calibration over many offsets

`timescale 1ns / 1ps

module calibration_tb;

  localparam int NORMAL_RUNS = 800;
  localparam int UNIFORM_RUNS = 200;
  localparam int SIGMA_NV = 1500000;
  localparam int SPAN_NV = 12000000;

  `include "channel_harness.svh"

  initial begin
    #137;
    forever #250 clk = ~clk;
  end

  // stop a run that hangs: 1000 searches of about 100 cycles
  initial begin
    repeat (150000) @(posedge clk);
    $display("watchdog: no result after 150000 clock cycles");
    $finish;
  end

  int host_seed = 2027;
  int spread_seed = 1500;
  int decisions = 0;
  int record;

  always @(posedge cmp_clk) decisions++;

  // reference search, written as the model's comparator decides
  function automatic logic [5:0] search_code(input real offset);
    logic [5:0] code = 6'd0;
    for (int b = 5; b >= 0; b--) begin
      code[b] = 1'b1;
      if (model.A_OPEN * (offset + (real'(code) - 32.0) * model.TRIM_STEP - model.TRIM_HALF) > model.vos_cmp)
        code[b] = 1'b0;
    end
    return code;
  endfunction

  // Calibrate once and write a line: offset, code, reference code, residual
  // offset read from the model after the search, cal_done time, decisions.
  task automatic calibrate(input int run, input real offset);
    real released, done_ns;
    #($unsigned($random(host_seed)) % 500);
    rst_n = 1'b0;
    model.vos_ota = offset;
    decisions = 0;
    #(1000 + $unsigned($random(host_seed)) % 500);
    rst_n = 1'b1;
    released = $realtime;
    fork
      wait (cal_done === 1'b1);
      repeat (140) @(posedge clk);
    join_any
    disable fork;
    done_ns = cal_done === 1'b1 ? $realtime - released : -1.0;
    #1;
    $fdisplay(record, "%0d %.6e %0d %0d %.6e %.1f %0d", run, offset, trim, search_code(offset),
              model.ota_offset(), done_ns, decisions);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("record=%s", path)) begin
      $display("no +record=FILE given");
      $finish;
    end
    record = $fopen(path, "w");
    $fdisplay(record, "# run offset_V code reference_code residual_V cal_done_ns decisions");
    $fdisplay(record, "# step_V %.6e half_V %.6e comparator_V %.6e", model.TRIM_STEP, model.TRIM_HALF,
              model.vos_cmp / model.A_OPEN);

    for (int run = 0; run < NORMAL_RUNS + UNIFORM_RUNS; run++) begin
      if (run < NORMAL_RUNS) calibrate(run, $dist_normal(spread_seed, 0, SIGMA_NV) * 1e-9);
      else calibrate(run, $dist_uniform(spread_seed, -SPAN_NV, SPAN_NV) * 1e-9);
      if ((run + 1) % 100 == 0) $display("%0d of %0d offsets calibrated", run + 1, NORMAL_RUNS + UNIFORM_RUNS);
    end

    $fclose(record);
    $display("calibrations = %0d", NORMAL_RUNS + UNIFORM_RUNS);
    $finish;
  end

endmodule
