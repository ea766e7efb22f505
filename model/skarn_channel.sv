`timescale 1ns / 1fs

module skarn_channel_model #(
  parameter real STEP    = 1e-9,    // s
  parameter real RM      = 0.0,     // ohm
  parameter real A3      = 0.0,     // 1/A^2
  parameter real B3      = 0.0,     // 1/V^2
  parameter real WU      = 0.0,     // rad/s
  parameter real WP      = 0.0,     // rad/s
  parameter real DELAY   = 0.0,     // s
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

  // the loop steps at its delay divided into the fewest whole steps of at most STEP, so the drive of
  // the delayed error at each step is one that was stored, with nothing interpolated
  localparam int  LAG = DELAY > 0.0 ? $rtoi($ceil(DELAY / STEP)) : 1;
  localparam real H = DELAY > 0.0 ? DELAY / LAG : STEP;
  localparam int  DEPTH = 64;
  localparam int  SUBSTEPS = 50;
  localparam real KNEE = B3 > 0.0 ? 1.0 / (3.0 * B3) : 0.0;

  // the output stage's pair steers as a tanh of u - vod, which the step takes as a constant
  // correction to the linear update while the pair is at most half steered and node a is inside
  // its windup bound, here as a bound on the square of u - vod
  localparam real LINEAR = SLEW / (2.0 * WP) < WINDUP ? (SLEW / (2.0 * WP)) ** 2 : WINDUP ** 2;

  logic bias_en, clamp;
  logic powered, held;
  real  t_bias;
  real  drives [0:DEPTH-1];
  int   newest;
  real  target, d0, d1, steer, u, vod, u_next, vod_next, vcm;
  real  decay, c_u, c_d0, c_d1, rise, fall;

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

  function automatic real feedback(input real i);
    return -RM * (i + A3 * i ** 3);
  endfunction

  // the loop's input stage compresses its error, so the distortion grows as the loop gain falls;
  // beyond the knee the cubic stops growing, so a large error never turns the drive round
  function automatic real drive(input real e);
    return e - B3 * e * (e * e < KNEE ? e * e : KNEE);
  endfunction

  initial begin
    if (RM <= 0.0 || WU <= 0.0 || WP <= 0.0 || SLEW <= 0.0 || WINDUP <= 0.0 || VCM <= 0.0 || B3 < 0.0
        || DELAY <= 0.0 || T_BIAS <= 0.0 || TAU_ON <= 0.0 || TAU_OFF <= 0.0 || AVDD <= 0.0 || DVDD <= 0.0
        || STEP <= 0.0)
      $fatal(1, "skarn_channel_model: a parameter is missing or out of range");
    if (LAG > DEPTH - 2)
      $fatal(1, "skarn_channel_model: the delay is longer than the error history");

    // over a step h with the drive of the delayed error linear from d0 to d1, u gains
    // WU h (d0 + d1) / 2 and vod, a first-order lag of u, gains exactly
    // vod1 = decay vod0 + (1 - decay) u0 + WU d0 c_d0 + WU (d1 - d0) c_d1
    // to which the pair's departure from its linear drive adds (1 - decay) / WP of itself
    decay = $exp(-WP * H);
    c_u = 1.0 - decay;
    c_d0 = H - c_u / WP;
    c_d1 = (H * H - 2.0 * H / WP + 2.0 * c_u / (WP * WP)) / (2.0 * H);

    for (int k = 0; k < DEPTH; k++) drives[k] = 0.0;
    newest = 0;
    rise = 1.0 - $exp(-H / TAU_ON);
    fall = 1.0 - $exp(-H / TAU_OFF);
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
    #(H * 1e9);

    // bias, and the core's hold
    // an unknown sequencer output holds the core, as the level shifters power up in off
    t_bias = (powered && bias_en === 1'b1) ? t_bias + H : 0.0;
    held = !powered || clamp !== 1'b0 || t_bias < T_BIAS;

    // loop
    // where the pair steers hard or node a winds up, the step is split and integrated in full
    target = feedback(inp - inn);
    if (held) begin
      u = 0.0;
      vod = 0.0;
    end else begin
      d0 = drives[(newest - LAG + DEPTH) % DEPTH];
      d1 = drives[(newest - LAG + 1 + DEPTH) % DEPTH];
      u_next = u + WU * H * (d0 + d1) / 2.0;
      steer = SLEW * $tanh(WP * (u - vod) / SLEW) - WP * (u - vod);
      vod_next = decay * vod + c_u * u + WU * d0 * c_d0 + WU * (d1 - d0) * c_d1 + c_u * steer / WP;
      if ((u - vod) * (u - vod) < LINEAR && (u_next - vod_next) * (u_next - vod_next) < LINEAR) begin
        u = u_next;
        vod = vod_next;
      end else begin
        for (int k = 0; k < SUBSTEPS; k++) begin
          u = u + H / SUBSTEPS * WU * (d0 + (d1 - d0) * k / SUBSTEPS);
          u = vod + clip(u - vod, WINDUP);
          vod = vod + H / SUBSTEPS * SLEW * $tanh(WP * (u - vod) / SLEW);
        end
      end
    end
    newest = (newest + 1) % DEPTH;
    drives[newest] = held ? 0.0 : drive(target - vod);
    vcm = held ? vcm - fall * vcm : vcm + rise * (VCM - vcm);

    outp = vcm + vod / 2.0;
    outn = vcm - vod / 2.0;
  end

endmodule
