`timescale 1ns / 1fs

module skarn_model_bench #(
  parameter real STEP    = 1e-9,
  parameter real RM      = 0.0,
  parameter real A3      = 0.0,
  parameter real B3      = 0.0,
  parameter real WU      = 0.0,
  parameter real WP      = 0.0,
  parameter real DELAY   = 0.0,
  parameter real SLEW    = 0.0,
  parameter real WINDUP  = 0.0,
  parameter real VCM     = 0.0,
  parameter real T_BIAS  = 0.0,
  parameter real TAU_ON  = 0.0,
  parameter real TAU_OFF = 0.0,
  parameter real AVDD    = 0.0,
  parameter real DVDD    = 0.0,
  parameter      WAVE    = "step",  // step, sine or sweep
  parameter      OUT     = "model_record.txt",
  parameter real SIGNAL  = 0.0,     // differential step or sine amplitude, A
  parameter real START   = 0.0,     // step edge or sine start in the record, s
  parameter real EDGE    = 2e-9,    // s
  parameter real FREQUENCY = 0.0,   // sine, Hz
  parameter real RECORD  = 0.0,     // s
  parameter int  EVERY   = 1,       // steps between written points
  parameter real F_START = 1e6,     // sweep of a small sine
  parameter real F_STOP  = 300e6,
  parameter int  PER_DECADE = 30
);

  localparam real PI = 3.14159265358979;
  localparam real NS = 1e9;

  // the model's own step, which the bench keeps to
  localparam real H = DELAY > 0.0 ? DELAY / $ceil(DELAY / STEP) : STEP;

  real  inp, inn, outp, outn, avdd, dvdd;
  logic clk, rst_n, en, ready;

  skarn_channel_model #(
    .STEP(STEP), .RM(RM), .A3(A3), .B3(B3), .WU(WU), .WP(WP), .DELAY(DELAY), .SLEW(SLEW),
    .WINDUP(WINDUP), .VCM(VCM), .T_BIAS(T_BIAS), .TAU_ON(TAU_ON), .TAU_OFF(TAU_OFF), .AVDD(AVDD),
    .DVDD(DVDD)
  ) dut (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn), .clk(clk), .rst_n(rst_n), .en(en),
    .ready(ready), .avdd(avdd), .dvdd(dvdd)
  );

  // 20 MHz clock
  initial clk = 1'b0;
  always #25 clk = ~clk;

  task automatic drive(input real iin);
    inp = iin / 2.0;
    inn = -iin / 2.0;
  endtask

  // the bench sets the input for the next update half a step ahead of it
  task automatic tick;
    #(H * NS);
  endtask

  function automatic real wave(input real t);
    if (WAVE == "sine")
      return t < START ? 0.0 : SIGNAL * $sin(2.0 * PI * FREQUENCY * (t - START));
    return SIGNAL * (t < START ? 0.0 : (t < START + EDGE ? (t - START) / EDGE : 1.0));
  endfunction

  // back to half a step after the model's updates, which run at whole steps from time zero
  task automatic align;
    real now;
    now = $realtime / (H * NS);
    #(($floor(now - 0.5) + 1.5 - now) * H * NS);
  endtask

  // response to a small sine by least squares over whole periods, at least 200 ns, after 50 ns
  task automatic sine(input real f, output real re, output real im);
    int  settle, count;
    real t, s, c, y, ss, cc, sc, ys, yc, det;
    settle = $rtoi($ceil(50e-9 / H));
    count = $rtoi($floor($ceil(200e-9 * f) / f / H + 0.5));
    ss = 0.0;
    cc = 0.0;
    sc = 0.0;
    ys = 0.0;
    yc = 0.0;
    for (int k = 0; k < settle + count; k++) begin
      t = k * H;
      drive(1e-6 * $sin(2.0 * PI * f * t));
      tick();
      if (k >= settle) begin
        s = $sin(2.0 * PI * f * t);
        c = $cos(2.0 * PI * f * t);
        y = outp - outn;
        ss = ss + s * s;
        cc = cc + c * c;
        sc = sc + s * c;
        ys = ys + y * s;
        yc = yc + y * c;
      end
    end
    det = ss * cc - sc * sc;
    re = (ys * cc - yc * sc) / det / 1e-6;
    im = (yc * ss - ys * sc) / det / 1e-6;
    drive(0.0);
  endtask

  int  file, points;
  real f, re, im, t;

  initial begin
    if (WAVE != "sweep" && (SIGNAL == 0.0 || RECORD <= START || (WAVE == "sine" && FREQUENCY <= 0.0)))
      $fatal(1, "skarn_model_bench: the input record is not set");
    rst_n = 1'b0;
    en = 1'b0;
    avdd = AVDD;
    dvdd = DVDD;
    drive(0.0);
    #(H * NS / 2.0);

    #100 rst_n = 1'b1;
    #100 en = 1'b1;
    fork : wake
      wait (ready === 1'b1);
      #5000 $fatal(1, "skarn_model_bench: ready never rose");
    join_any
    disable wake;
    #500;
    align();

    file = $fopen(OUT, "w");
    if (WAVE == "sweep") begin
      points = $rtoi($floor(PER_DECADE * $log10(F_STOP / F_START) + 0.5));
      for (int n = 0; n <= points; n++) begin
        f = F_START * 10.0 ** (real'(n) / PER_DECADE);
        sine(f, re, im);
        $fdisplay(file, "%.6e %.6e %.6e", f, re, im);
      end
    end else begin
      points = $rtoi($ceil(RECORD / H)) + 1;
      for (int k = 0; k <= points; k++) begin
        t = k * H;
        drive(wave(t));
        tick();
        if (k % EVERY == 0) $fdisplay(file, "%.6e %.9e", t, outp - outn);
      end
    end
    $fclose(file);
    $finish;
  end

endmodule
