`timescale 1ns / 1fs

module skarn_model_bench #(
  parameter real STEP    = 10e-12,
  parameter real RM      = 0.0,
  parameter real A3      = 0.0,
  parameter real W0      = 0.0,
  parameter real Q       = 0.0,
  parameter real SLEW    = 0.0,
  parameter real WINDUP  = 0.0,
  parameter real VCM     = 0.0,
  parameter real T_BIAS  = 0.0,
  parameter real TAU_ON  = 0.0,
  parameter real TAU_OFF = 0.0,
  parameter real AVDD    = 0.0,
  parameter real DVDD    = 0.0,
  parameter real ISTEP   = 0.0,     // differential step, A
  parameter real EDGE    = 0.0,     // s
  parameter real DELAY   = 0.0,     // step start in its record, s
  parameter real RECORD  = 0.0,     // s
  parameter int  SWEEP   = 1,
  parameter real ISINE   = 2e-6,    // differential amplitude, A
  parameter real F_START = 1e6,
  parameter real F_STOP  = 1e9,
  parameter int  PER_DECADE = 30,
  parameter real F_THD   = 1e6      // full-scale sine after the step
);

  localparam real PI = 3.14159265358979;
  localparam real NS = 1e9;

  real  inp, inn, outp, outn, avdd, dvdd;
  logic clk, rst_n, en, ready;

  skarn_channel_model #(
    .STEP(STEP), .RM(RM), .A3(A3), .W0(W0), .Q(Q), .SLEW(SLEW), .WINDUP(WINDUP), .VCM(VCM),
    .T_BIAS(T_BIAS), .TAU_ON(TAU_ON), .TAU_OFF(TAU_OFF), .AVDD(AVDD), .DVDD(DVDD)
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

  // the bench acts half a step after each update of the model
  task automatic tick;
    #(STEP * NS);
  endtask

  // response to a small sine over whole periods, at least 100 ns, after 50 ns of settling
  task automatic sine(input real f, output real re, output real im);
    int  settle, count;
    real t, x, y;
    settle = $rtoi($ceil(50e-9 / STEP));
    count = $rtoi($floor($ceil(100e-9 * f) / f / STEP + 0.5));
    x = 0.0;
    y = 0.0;
    for (int k = 0; k < settle + count; k++) begin
      t = k * STEP;
      drive(ISINE * $sin(2.0 * PI * f * t));
      tick();
      if (k >= settle) begin
        x = x + (outp - outn) * $sin(2.0 * PI * f * t);
        y = y + (outp - outn) * $cos(2.0 * PI * f * t);
      end
    end
    re = 2.0 * x / count / ISINE;
    im = 2.0 * y / count / ISINE;
    drive(0.0);
  endtask

  int  file, points;
  real f, re, im, t;

  initial begin
    if (ISTEP == 0.0 || EDGE <= 0.0 || DELAY <= 0.0 || RECORD <= DELAY)
      $fatal(1, "skarn_model_bench: the step is not set");
    rst_n = 1'b0;
    en = 1'b0;
    avdd = AVDD;
    dvdd = DVDD;
    drive(0.0);
    #(STEP * NS / 2.0);

    #100 rst_n = 1'b1;
    #100 en = 1'b1;
    fork : wake
      wait (ready === 1'b1);
      #5000 $fatal(1, "skarn_model_bench: ready never rose");
    join_any
    disable wake;
    #500;

    if (SWEEP) begin
      file = $fopen("model_sweep.txt", "w");
      points = $rtoi($floor(PER_DECADE * $log10(F_STOP / F_START) + 0.5));
      for (int n = 0; n <= points; n++) begin
        f = F_START * 10.0 ** (real'(n) / PER_DECADE);
        sine(f, re, im);
        $fdisplay(file, "%.6e %.6e %.6e", f, re, im);
      end
      $fclose(file);
      for (int k = 0; k < $rtoi(200e-9 / STEP); k++) tick();
    end

    // full-scale step, the same as that of the transistors
    file = $fopen("model_step.txt", "w");
    for (int k = 0; k * STEP < RECORD; k++) begin
      t = k * STEP;
      drive(ISTEP * (t < DELAY ? 0.0 : (t < DELAY + EDGE ? (t - DELAY) / EDGE : 1.0)));
      tick();
      if (k % 10 == 0) $fdisplay(file, "%.6e %.6e", t, outp - outn);
    end
    $fclose(file);

    // three periods of a full-scale sine, for the model's own distortion
    if (SWEEP) begin
      file = $fopen("model_sine.txt", "w");
      for (int k = 0; k * STEP < 3.0 / F_THD; k++) begin
        t = k * STEP;
        drive(ISTEP * $sin(2.0 * PI * F_THD * t));
        tick();
        if (k % 10 == 0) $fdisplay(file, "%.6e %.6e", t, outp - outn);
      end
      $fclose(file);
    end
    $finish;
  end

endmodule
