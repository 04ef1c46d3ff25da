// arrayramp_ctrl around the channel model

`timescale 1ns / 1ps

module channel_tb;

  // host timing
  localparam real CLOCK_HALF_NS = 250.0;
  localparam real CAL_LIMIT_NS = 60000.0;
  localparam real SETUP_NS = 200.0;
  localparam real RESET_NS = 3000.0;
  localparam real LEAD_NS = 500.0;
  localparam real HOLD_NS = 2000.0;

  // tolerance of the held output, a share of the ideal plus a floor
  localparam real TOLERANCE_SHARE = 2e-3;
  localparam real TOLERANCE_FLOOR = 0.1e-3;

  `include "channel_harness.svh"

  // The clock starts at an odd phase, so the host's edges fall anywhere in a cycle.
  initial begin
    #137;
    forever #(CLOCK_HALF_NS) clk = ~clk;
  end

  // stop a run that hangs
  initial begin
    repeat (20000) @(posedge clk);
    $display("watchdog: no result after 20000 clock cycles");
    $finish;
  end

  // bookkeeping
  int    host_seed = 2026;
  int    noise_seed = 7;
  int    spread_seed = 1500;
  int    failures = 0;
  int    checks = 0;
  string case_name = "";
  int    case_failures = 0;
  string missed[$];

  function automatic int jitter(input int span);
    return $unsigned($random(host_seed)) % span;
  endfunction

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    $display("%s", name);
  endtask

  task automatic end_case();
    if (case_failures != 0) missed.push_back($sformatf("%s: %0d failed checks", case_name, case_failures));
  endtask

  task automatic miss(input string what);
    failures++;
    case_failures++;
    if (failures <= 200) $display("  MISS %s at %t", what, $realtime);
    if (failures == 200) $display("  (further misses are counted, not printed)");
  endtask

  task automatic expect_bits(input string what, input logic [31:0] got, input logic [31:0] want);
    checks++;
    if (got !== want) miss($sformatf("%s is %0d, expected %0d", what, got, want));
  endtask

  // written so that a NaN fails too
  task automatic expect_near(input string what, input real got, input real want, input real tolerance);
    checks++;
    if (!(got - want <= tolerance && want - got <= tolerance))
      miss($sformatf("%s is %.4f mV, expected %.4f mV within %.4f mV", what, got * 1e3, want * 1e3,
                     tolerance * 1e3));
  endtask

  // model parameters
  function automatic real model_gain(input int code);
    case (code)
      0: return model.GAIN0;
      1: return model.GAIN1;
      2: return model.GAIN2;
      3: return model.GAIN3;
      4: return model.GAIN4;
      5: return model.GAIN5;
      6: return model.GAIN6;
      default: return model.GAIN7;
    endcase
  endfunction

  function automatic real sample_delay_ns();
    return model.D_SAMPLE * 1e9;
  endfunction

  // The comparator reads a positive offset at every trial code above this balance.
  function automatic real balance_of(input real offset);
    return 32.0 + (model.vos_cmp / model.A_OPEN + model.TRIM_HALF - offset) / model.TRIM_STEP;
  endfunction

  // OTA offset at a code, half unit off
  function automatic real trimmed(input real offset, input int code);
    return offset + (real'(code) - 32.0) * model.TRIM_STEP;
  endfunction

  // widest residual that a rounding search may leave inside the trim range
  function automatic real residual_limit();
    real skew = model.TRIM_HALF - 0.5 * model.TRIM_STEP;
    real referred = model.vos_cmp / model.A_OPEN;
    if (skew < 0.0) skew = -skew;
    if (referred < 0.0) referred = -referred;
    return 0.5 * model.TRIM_STEP + skew + referred + 1e-9;
  endfunction

  // reference search, code after a number of decisions
  function automatic logic [5:0] search_code(input real balance, input int decisions);
    logic [5:0] code = 6'd0;
    for (int b = 5; b > 5 - decisions; b--) begin
      code[b] = 1'b1;
      if (real'(code) > balance) code[b] = 1'b0;
    end
    return code;
  endfunction

  function automatic logic [5:0] trial_code(input real balance, input int decision);
    return search_code(balance, decision) | (6'b100000 >> decision);
  endfunction

  // ideal held output plus the trimmed offset term
  // The sensor current sees the integrator's ramp error as R_LAG in series,
  // and the summing node's leakage, as in the model.
  function automatic real expected_output(input int channel, input int code, input real int_ns,
                                          input real offset, input int trim_code);
    real gain_value = model_gain(code);
    real current = (model.VCM_INT + model.vos_int - model.V_SENSE) / (model.r_sense[channel] + model.R_LAG)
                   - model.I_LEAK;
    real ramp = current * int_ns * 1e-9 / model.C_INT;
    return gain_value * ramp + (1.0 + gain_value) * trimmed(offset, trim_code);
  endfunction

  // integration time that brings the ideal output near 0.4 V, at least 0.2 us
  function automatic real integration_ns(input int channel, input int code);
    real slope = model_gain(code) * (model.VCM_INT - model.V_SENSE) / (model.r_sense[channel] * model.C_INT);
    real ns = $floor(0.4 / slope * 1e8 + 0.5) * 10.0;
    return ns < 200.0 ? 200.0 : ns;
  endfunction

  // outputs while rst_n is low
  task automatic expect_reset(input string where);
    expect_bits({where, ": cal"}, cal, 1);
    expect_bits({where, ": cal_done"}, cal_done, 0);
    expect_bits({where, ": park"}, park, 1);
    expect_bits({where, ": int_rst"}, int_rst, 1);
    expect_bits({where, ": a1"}, a1, 0);
    expect_bits({where, ": a2"}, a2, 0);
    expect_bits({where, ": sel"}, sel, 0);
    expect_bits({where, ": g"}, g, 0);
    expect_bits({where, ": pshort"}, pshort, 1);
    expect_bits({where, ": cmp_clk"}, cmp_clk, 0);
    expect_bits({where, ": half"}, half, 0);
    expect_bits({where, ": trim"}, trim, 32);
  endtask

  // outputs after the search, before the first conversion
  task automatic expect_idle(input string where, input logic [5:0] code);
    expect_bits({where, ": cal"}, cal, 0);
    expect_bits({where, ": cal_done"}, cal_done, 1);
    expect_bits({where, ": park"}, park, 1);
    expect_bits({where, ": int_rst"}, int_rst, 1);
    expect_bits({where, ": a1"}, a1, 0);
    expect_bits({where, ": a2"}, a2, 0);
    expect_bits({where, ": sel"}, sel, 0);
    expect_bits({where, ": g"}, g, 0);
    expect_bits({where, ": pshort"}, pshort, 1);
    expect_bits({where, ": half"}, half, 0);
    expect_bits({where, ": trim"}, trim, code);
  endtask

  // outputs in a conversion phase, with the channel and gain code held
  task automatic expect_phase(input string where, input logic in_reset, input logic after_integration,
                              input int channel, input int code, input logic [5:0] trim_code);
    expect_bits({where, ": park"}, park, 0);
    expect_bits({where, ": cal"}, cal, 0);
    expect_bits({where, ": cal_done"}, cal_done, 1);
    expect_bits({where, ": int_rst"}, int_rst, in_reset);
    expect_bits({where, ": a1"}, a1, !in_reset);
    expect_bits({where, ": a2"}, a2, after_integration);
    expect_bits({where, ": sel"}, sel, 4'b0001 << channel);
    expect_bits({where, ": g"}, g, code);
    expect_bits({where, ": pshort"}, pshort, 1);
    expect_bits({where, ": cmp_clk"}, cmp_clk, 0);
    expect_bits({where, ": half"}, half, 0);
    expect_bits({where, ": trim"}, trim, trim_code);
  endtask

  // search monitor
  bit  searching = 1'b0;
  int  decisions = 0;
  real balance = 0.0;

  always @(posedge cmp_clk) begin
    decisions++;
    if (searching) begin
      if (decisions > 6)
        miss($sformatf("decision %0d in a six-step search", decisions));
      else begin
        expect_bits($sformatf("trial code at decision %0d", decisions), trim, trial_code(balance, decisions - 1));
        expect_bits($sformatf("half at decision %0d", decisions), half, 1);
      end
    end
  end

  always @(negedge clk) begin
    if (searching && rst_n === 1'b1) begin
      expect_bits("search: cal", cal, 1);
      expect_bits("search: cal_done", cal_done, 0);
      expect_bits("search: park", park, 1);
      expect_bits("search: int_rst", int_rst, 1);
      expect_bits("search: a1", a1, 0);
      expect_bits("search: a2", a2, 0);
      expect_bits("search: sel", sel, 0);
      expect_bits("search: g", g, 0);
    end
  end

  // host pins that the search must ignore, moved at random instants
  bit disturbing = 1'b0;

  always begin
    #(40 + $unsigned($random(noise_seed)) % 600);
    if (disturbing) begin
      rst  = $random(noise_seed);
      intg = $random(noise_seed);
      ch   = $random(noise_seed);
      gain = $random(noise_seed);
    end
  end

  // results of the last calibration
  logic [5:0] cal_code;
  real        cal_offset;
  real        cal_done_ns;
  real        worst_residual = 0.0;
  real        slowest_ns = 0.0;

  // calibrate at one OTA offset and judge every decision
  task automatic calibrate(input real offset, input bit disturb);
    real release_ns, residual;
    logic [5:0] want;

    // assert rst_n and set the offset
    #(jitter(500));
    rst_n = 1'b0;
    #1 expect_reset("rst_n low");
    model.vos_ota = offset;
    balance = balance_of(offset);
    want = search_code(balance, 6);
    decisions = 0;

    // release and wait for cal_done, at most 140 cycles
    #(1000 + jitter(500));
    rst_n = 1'b1;
    release_ns = $realtime;
    searching = 1'b1;
    disturbing = disturb;
    fork
      wait (cal_done === 1'b1);
      repeat (140) @(posedge clk);
    join_any
    disable fork;
    searching = 1'b0;
    disturbing = 1'b0;
    cal_done_ns = $realtime - release_ns;
    cal_offset = offset;

    // judge the search
    if (cal_done !== 1'b1) begin
      miss("no cal_done within 70 us of the release");
      cal_code = trim;
      return;
    end
    if (cal_done_ns > CAL_LIMIT_NS) miss($sformatf("cal_done %.2f us after the release", cal_done_ns * 1e-3));
    if (cal_done_ns > slowest_ns) slowest_ns = cal_done_ns;
    #1;
    checks++;
    if (decisions != 6 || cmp_clk !== 1'b0)
      miss($sformatf("cal_done rose after %0d decisions with cmp_clk %b", decisions, cmp_clk));
    expect_bits("final code", trim, want);
    cal_code = trim;
    residual = trimmed(offset, trim);
    if (balance >= 0.0 && balance < 64.0) begin
      expect_near("residual offset", residual, 0.0, residual_limit());
      if (residual > worst_residual) worst_residual = residual;
      if (-residual > worst_residual) worst_residual = -residual;
    end
    $display("  offset %+8.4f mV: code %2d (expected %2d), residual %+.4f mV, cal_done %.2f us", offset * 1e3,
             trim, want, residual * 1e3, cal_done_ns * 1e-3);
  endtask

  // run one conversion as a host would and check its phases and held output
  // host reset phase, then rst falls with intg already high
  task automatic start_integration(input int channel, input int code);
    ch = channel;
    gain = code;
    #(SETUP_NS);
    rst = 1'b1;
    #(RESET_NS - LEAD_NS);
    intg = 1'b1;
    #(LEAD_NS);
    rst = 1'b0;
  endtask

  task automatic convert(input string where, input int channel, input int code, input real int_ns,
                         output real held);
    real want, tolerance;

    ch = channel;
    gain = code;
    #(SETUP_NS);
    rst = 1'b1;
    #(RESET_NS - LEAD_NS);
    intg = 1'b1;
    #(LEAD_NS - 100.0);
    expect_phase({where, ", reset"}, 1, 0, channel, code, cal_code);

    // integrate
    #100;
    rst = 1'b0;
    #1 expect_phase({where, ", integrate"}, 0, 0, channel, code, cal_code);
    #(int_ns - 1.0);
    intg = 1'b0;
    #1 expect_phase({where, ", hold"}, 0, 1, channel, code, cal_code);

    // read the held output after the second sample
    #(sample_delay_ns() + 300.0);
    want = expected_output(channel, code, int_ns, cal_offset, cal_code);
    tolerance = TOLERANCE_SHARE * (want < 0.0 ? -want : want) + TOLERANCE_FLOOR;
    expect_near({where, ": held output"}, vout, want, tolerance);
    held = vout;
    #(HOLD_NS - sample_delay_ns() - 300.0);
    expect_near({where, ": held output at the end of hold"}, vout, held, 0.0);
  endtask

  // lower rst and intg after cal_done and wait two clock cycles or more
  task automatic settle_host();
    #(100 + jitter(300));
    rst = 1'b0;
    intg = 1'b0;
    #(1000 + jitter(500));
  endtask

  // board resistors, one value a channel so that a swapped channel shows
  real sensors[] = '{50e3, 120e3, 350e3, 800e3};

  // A balance of n + 1 +- 0.02 lies just above or below the boundary between
  // codes n and n + 1. The last six sit at and beyond the end codes and mid-code.
  real balances[] = '{32.02, 31.98, 33.02, 32.98, 21.02, 20.98, 46.02, 45.98, 1.02, 0.98,
                      63.02, 62.98, 0.3, 63.7, -0.4, 64.4, 27.5, 36.5};

  // offsets beyond the trim range
  real beyond[] = '{10e-3, -10e-3, 25e-3, -25e-3};

  initial begin
    real held, want, started, integrated;
    int channel, code;
    logic [3:0] held_sel;
    logic [2:0] held_g;
    $timeformat(-9, 0, " ns", 0);
    foreach (sensors[k]) model.r_sense[k] = sensors[k];

    begin_case("calibration: offsets on each side of a code boundary, at the ends and beyond the range");
    calibrate(0.0, 0);
    foreach (balances[i]) calibrate(model.vos_cmp / model.A_OPEN + model.TRIM_HALF
                                    - (balances[i] - 32.0) * model.TRIM_STEP, 0);
    foreach (beyond[i]) calibrate(beyond[i], 0);
    end_case();

    begin_case("calibration: fixed-seed spread, 16 normal with 1.5 mV sigma and 8 uniform to 12 mV");
    repeat (16) calibrate($dist_normal(spread_seed, 0, 1500) * 1e-6, 0);
    repeat (8) calibrate($dist_uniform(spread_seed, -12000, 12000) * 1e-6, 0);
    end_case();

    begin_case("calibration: rst, intg, ch and gain moving during the search");
    calibrate(1.37e-3, 1);
    calibrate(-0.61e-3, 1);
    calibrate(model.TRIM_HALF - (20.98 - 32.0) * model.TRIM_STEP, 1);
    end_case();

    begin_case("conversions: every channel at every gain code");
    calibrate(1.1e-3, 0);
    settle_host();
    for (channel = 0; channel < 4; channel++)
      for (code = 0; code < 8; code++) begin
        convert($sformatf("channel %0d gain %0d", channel, code), channel, code, integration_ns(channel, code), held);
        $display("  channel %0d gain %0d, %6.0f ns: held %.4f mV, ideal with offset %.4f mV", channel, code,
                 integration_ns(channel, code), held * 1e3,
                 expected_output(channel, code, integration_ns(channel, code), cal_offset, cal_code) * 1e3);
        #(jitter(700));
      end
    end_case();

    begin_case("first conversion: rst held high through the end of the search");
    rst = 1'b1;
    calibrate(-2.2e-3, 0);
    repeat (6) @(negedge clk) expect_idle("rst high since the search", cal_code);
    #(jitter(400));
    rst = 1'b0;
    #(700 + jitter(400));
    expect_idle("rst low after cal_done", cal_code);
    convert("first conversion", 2, 6, integration_ns(2, 6), held);
    end_case();

    begin_case("first conversion: rst rises 200 ns after cal_done");
    rst = 1'b0;
    calibrate(0.4e-3, 0);
    ch = 2'd3;
    gain = 3'd4;
    #199;
    rst = 1'b1;
    #600;
    expect_bits("park 600 ns after the first rise of rst", park, 0);
    expect_bits("sel 600 ns after the first rise of rst", sel, 4'b1000);
    #(2000 + jitter(400));
    rst = 1'b0;
    end_case();

    begin_case("channel and gain moved during integration and hold");
    calibrate(-0.9e-3, 0);
    settle_host();
    for (int round = 0; round < 3; round++) begin
      start_integration(2, 2);
      started = $realtime;

      // the first move comes right after the fall of rst, before the next clock edge
      #(30 + jitter(20));
      repeat (3) begin
        ch = $random(host_seed);
        gain = $random(host_seed);
        #1 expect_phase("moved in integration", 0, 0, 2, 2, cal_code);
        #(300 + jitter(400));
      end
      intg = 1'b0;
      integrated = $realtime - started;
      #(sample_delay_ns() + 300.0);
      want = expected_output(2, 2, integrated, cal_offset, cal_code);
      expect_near("held output", vout, want, TOLERANCE_SHARE * want + TOLERANCE_FLOOR);
      held = vout;
      held_sel = sel;
      held_g = g;
      $display("  channel 2 gain 2, %.0f ns: held %.4f mV, ideal with offset %.4f mV", integrated, held * 1e3,
               want * 1e3);

      // moves in hold
      repeat (6) begin
        #(200 + jitter(600));
        ch = 2'd3;
        gain = $random(host_seed);
        #1 expect_phase("moved in hold", 0, 1, 2, 2, cal_code);
        expect_near("held output after a move in hold", vout, held, 0.0);
      end
      repeat (3) @(negedge clk) begin
        expect_bits("sel in hold", sel, held_sel);
        expect_bits("g in hold", g, held_g);
        expect_near("held output in hold", vout, held, 0.0);
      end
      convert("next conversion", 3, 7, integration_ns(3, 7), held);
      $display("  next conversion, channel 3 gain 7: held %.4f mV", held * 1e3);
      #(jitter(500));
    end
    end_case();

    begin_case("rst_n low during integration");
    start_integration(2, 5);
    #(600 + jitter(500));
    rst_n = 1'b0;
    #1 expect_reset("rst_n low during integration");
    #20;
    expect_near("output 20 ns after the abort", vout, 0.0, 0.0);
    expect_near("integrator 20 ns after the abort", vint, model.VCM_INT + model.vos_int, 0.0);

    // The host parks in reset and keeps rst high through the new search.
    rst = 1'b1;
    intg = 1'b0;
    calibrate(2.9e-3, 0);
    repeat (6) @(negedge clk) expect_idle("rst high since the abort", cal_code);
    rst = 1'b0;
    #(1000 + jitter(500));
    convert("conversion after the restart", 0, 1, integration_ns(0, 1), held);
    $display("  conversion after the restart, channel 0 gain 1: held %.4f mV", held * 1e3);
    end_case();

    $display("summary: %0d checks, worst residual %.4f mV, slowest cal_done %.2f us", checks,
             worst_residual * 1e3, slowest_ns * 1e-3);
    if (missed.size() != 0) begin
      $display("missed cases:");
      foreach (missed[i]) $display("  %s", missed[i]);
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
