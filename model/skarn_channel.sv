`timescale 1ns / 1fs

module skarn_channel_model #(
  parameter real STEP    = 10e-12,  // s
  parameter real RM      = 0.0,     // ohm
  parameter real A3      = 0.0,     // 1/A^2
  parameter real W0      = 0.0,     // rad/s
  parameter real Q       = 0.0,
  parameter real SLEW    = 0.0,     // V/s
  parameter real WINDUP  = 0.0,     // V
  parameter real VCM     = 0.0,     // V
  parameter real T_BIAS  = 0.0,     // s
  parameter real TAU_ON  = 0.0,     // s
  parameter real TAU_OFF = 0.0,     // s
  parameter real AVDD    = 0.0,     // V
  parameter real DVDD    = 0.0      // V
) (
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn,
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic ready,
  input  real  avdd,
  input  real  dvdd
);

  localparam real WU = W0 * Q;
  localparam real WP = W0 / Q;

  logic bias_en, clamp;
  logic powered, held;
  real  t_bias;
  real  iin, target, u, vod, vcm;
  real  rise, fall;

  skarn_seq sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .bias_en (bias_en),
    .clamp   (clamp),
    .ready   (ready)
  );

  function automatic real clip(input real x, input real limit);
    return x > limit ? limit : (x < -limit ? -limit : x);
  endfunction

  initial begin
    if (RM <= 0.0 || W0 <= 0.0 || Q <= 0.0 || SLEW <= 0.0 || WINDUP <= 0.0 || VCM <= 0.0
        || T_BIAS <= 0.0 || TAU_ON <= 0.0 || TAU_OFF <= 0.0 || AVDD <= 0.0 || DVDD <= 0.0 || STEP <= 0.0)
      $fatal(1, "skarn_channel_model: a parameter is missing or not positive");
    rise = 1.0 - $exp(-STEP / TAU_ON);
    fall = 1.0 - $exp(-STEP / TAU_OFF);
    t_bias = 0.0;
    u = 0.0;
    vod = 0.0;
    vcm = 0.0;
    outp = 0.0;
    outn = 0.0;
  end

  // the level shifters hold off below half of the supplies that the parameters were taken at
  assign powered = avdd > AVDD / 2.0 && dvdd > DVDD / 2.0;

  always begin
    #(STEP * 1e9);

    // bias, and the core's hold
    // an unknown sequencer output holds the core, as the level shifters power up in off
    t_bias = (powered && bias_en === 1'b1) ? t_bias + STEP : 0.0;
    held = !powered || clamp !== 1'b0 || t_bias < T_BIAS;

    // loop
    // the integrator winds up to WINDUP past the output while the output slews; a clip on the
    // integrator's own input leaves under 1 % of overshoot where the transistors overshoot by a quarter
    if (held) begin
      u = 0.0;
      vod = 0.0;
      vcm = vcm - fall * vcm;
    end else begin
      iin = inp - inn;
      target = -RM * (iin + A3 * iin ** 3);
      u = u + STEP * WU * (target - vod);
      u = vod + clip(u - vod, WINDUP);
      vod = vod + STEP * clip(WP * (u - vod), SLEW);
      vcm = vcm + rise * (VCM - vcm);
    end

    outp = vcm + vod / 2.0;
    outn = vcm - vod / 2.0;
  end

endmodule
