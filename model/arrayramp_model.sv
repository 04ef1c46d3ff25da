// arrayramp channel model

`timescale 1ns / 1ps

module arrayramp_model #(
    // board references
    parameter real VCM_INT = 0.6,
    parameter real V_SENSE = 0.5,

    // integrator: loop crossover, op-amp gain-bandwidth product, summing-node leakage
    parameter real C_INT   = 10e-12,
    parameter real VOS_INT = 0.0,
    parameter real GBW_INT = 5e6,
    parameter real GBW_AMP = 13e6,
    parameter real I_LEAK  = 0.0,

    // sample delay after rst fall and after intg fall
    parameter real D_SAMPLE = 200e-9,

    // PGA closed-loop gain at each gain code
    parameter real GAIN0 = 3.0,
    parameter real GAIN1 = 4.0,
    parameter real GAIN2 = 5.0,
    parameter real GAIN3 = 6.0,
    parameter real GAIN4 = 7.0,
    parameter real GAIN5 = 8.0,
    parameter real GAIN6 = 9.0,
    parameter real GAIN7 = 10.0,

    // OTA input offset at trim code 32 with the half unit off, and the DAC
    parameter real VOS_OTA   = 0.0,
    parameter real TRIM_STEP = 0.25e-3,
    parameter real TRIM_HALF = 0.125e-3,

    // open-loop gain reached at the decision, comparator offset at the OTA output
    parameter real A_OPEN  = 700.0,
    parameter real VOS_CMP = 0.0,

    // largest held output within 1 % of its linear value
    parameter real VOUT_MAX = 0.9
) (
    input  logic       int_rst,
    input  logic       park,
    input  logic [3:0] sel,
    input  logic       a1,
    input  logic       a2,
    input  logic [2:0] g,
    input  logic       pshort,
    input  logic       cmp_clk,
    input  logic [5:0] trim,
    input  logic       half,
    output logic       cmp,
    output real        vout,
    output real        vint
);

  localparam real PI = 3.141592653589793;
  localparam real TAU_INT = 1.0 / (2.0 * PI * GBW_INT);
  localparam real R_LAG = 1.0 / (2.0 * PI * GBW_AMP * C_INT);
  localparam real TRACK_NS = 10.0;

  // sensors and offsets, which a testbench may change between runs
  real r_sense[4] = '{100e3, 100e3, 100e3, 100e3};
  real vos_int = VOS_INT;
  real vos_ota = VOS_OTA;
  real vos_cmp = VOS_CMP;

  // integrator ramp segment: start time, start level, current
  real t_start, v_start, i_sense;
  real sample1, sample2;
  bit  tracking = 1'b0;
  bit  holding = 1'b0;

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  function automatic real gain_of(input logic [2:0] code);
    case (code)
      3'd0: return GAIN0;
      3'd1: return GAIN1;
      3'd2: return GAIN2;
      3'd3: return GAIN3;
      3'd4: return GAIN4;
      3'd5: return GAIN5;
      3'd6: return GAIN6;
      default: return GAIN7;
    endcase
  endfunction

  function automatic real clip(input real v);
    if (v > VOUT_MAX) return VOUT_MAX;
    if (v < -VOUT_MAX) return -VOUT_MAX;
    return v;
  endfunction

  // sensor current of the selected channel, none while parked
  // While the output ramps at S = I/C_INT the pad sits S/(2 pi GBW_AMP) below
  // V_CM,INT + vos_int, which acts as R_LAG in series with the sensor.
  // Junction and gate leakage into the summing node opposes the current.
  // I = (V_CM,INT + vos_int - V_SENSE) / (R + R_LAG) - I_LEAK
  function automatic real sensor_current();
    real current = 0.0;
    if (!park && sel != 4'b0000) begin
      for (int k = 0; k < 4; k++)
        if (sel[k]) current += (VCM_INT + vos_int - V_SENSE) / (r_sense[k] + R_LAG);
      current -= I_LEAK;
    end
    return current;
  endfunction

  // integrator output on the ramp, lagging by the loop time constant
  // v(t) = v0 + I/C_INT * (dt - tau * (1 - exp(-dt/tau)))
  function automatic real ramp_level(input real t);
    real dt = t - t_start;
    if (int_rst) return VCM_INT + vos_int;
    return v_start + i_sense / C_INT * (dt - TAU_INT * (1.0 - $exp(-dt / TAU_INT)));
  endfunction

  // OTA input offset at the present trim code
  function automatic real ota_offset();
    return vos_ota + (real'(trim) - 32.0) * TRIM_STEP - (half ? TRIM_HALF : 0.0);
  endfunction

  // start in reset
  initial begin
    t_start = 0.0;
    v_start = VCM_INT + VOS_INT;
    i_sense = 0.0;
    vint    = v_start;
    vout    = 0.0;
    cmp     = 1'b0;
  end

  // reset opens: a new ramp from the reset level
  always @(negedge int_rst) begin
    holding = 1'b0;
    t_start = now_s();
    v_start = VCM_INT + vos_int;
    i_sense = sensor_current();
  end

  // channel change while integrating: carry on from the present level
  always @(sel or park) begin
    if (!int_rst && !holding) begin
      v_start = ramp_level(now_s());
      t_start = now_s();
      i_sense = sensor_current();
    end
  end

  always #(TRACK_NS) vint = ramp_level(now_s());

  // first sample D after rst falls
  always @(posedge a1) begin
    #(D_SAMPLE * 1e9);
    if (a1) begin
      sample1  = ramp_level(now_s());
      tracking = 1'b1;
    end
  end

  // second sample D after intg falls (a2 rises), then the output is held and
  // the integrator holds its level
  always @(posedge a2) begin
    #(D_SAMPLE * 1e9);
    if (a1 && a2 && tracking) begin
      sample2  = ramp_level(now_s());
      tracking = 1'b0;
      holding  = 1'b1;
      v_start  = sample2;
      t_start  = now_s();
      i_sense  = 0.0;
      vout     = clip(gain_of(g) * (sample2 - sample1) + (1.0 + gain_of(g)) * ota_offset());
    end
  end

  // PGA output: shorted until the second sample, then held; open loop while calibrating
  always #(TRACK_NS) begin
    if (park)
      vout = pshort ? 0.0 : clip(A_OPEN * ota_offset());
    else if (!a1) begin
      vout     = 0.0;
      tracking = 1'b0;
      holding  = 1'b0;
    end else if (!holding)
      vout = 0.0;
  end

  // comparator, one decision on each cmp_clk rise
  always @(posedge cmp_clk) begin
    cmp <= #1 (A_OPEN * ota_offset() > vos_cmp);
  end

endmodule
