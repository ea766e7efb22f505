`timescale 1ns/1ps

module skarn_seq_tb;

  localparam real PERIOD = 50.0;
  localparam int WAKE_CYCLES = 20;
  localparam int SETTLE_CYCLES = 6;
  localparam real READY_LIMIT = 2000.0;
  localparam real SETTLE_BAND = 0.01;
  localparam real RF_NOMINAL = 2000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  wire  bias_en, clamp, ready;

  skarn_seq seq (.clk, .rst_n, .en, .bias_en, .clamp, .ready);

  always #(PERIOD / 2) clk = ~clk;

  // failure log
  int    failures = 0;
  string scenario = "power-up";
  string reported[$];
  bit    armed = 1'b0;

  function automatic void fail(string check, string detail);
    string key = {scenario, "|", check};
    foreach (reported[index]) if (reported[index] == key) return;
    reported.push_back(key);
    failures++;
    $display("FAIL %s, %s: %s at %.1f ns", scenario, check, detail, $realtime);
  endfunction

  function automatic logic [2:0] outputs();
    return {bias_en, clamp, ready};
  endfunction

  // reference: edges for which the synchronised request has been high
  logic [1:0] request = '0;
  int         run = 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      request <= '0;
      run     <= 0;
    end else begin
      run     <= request[1] ? (run < 1000 ? run + 1 : run) : 0;
      request <= {request[0], en};
    end

  function automatic logic [2:0] expected(int cycles);
    if (cycles == 0) return 3'b010;
    if (cycles <= WAKE_CYCLES) return 3'b110;
    if (cycles <= WAKE_CYCLES + SETTLE_CYCLES) return 3'b100;
    return 3'b101;
  endfunction

  // outputs against the reference after every edge
  always @(posedge clk) begin
    #0.001;
    if (armed && outputs() !== expected(run))
      fail("sequence", $sformatf("bias_en, clamp, ready are %b, expected %b", outputs(), expected(run)));
  end

  // registered outputs move only on a clock edge or the reset, once in a time step
  realtime changed[3] = '{-1.0, -1.0, -1.0};

  function automatic bit at_edge();
    real cycles = ($realtime - PERIOD / 2) / PERIOD;
    return cycles >= 0 && ($realtime - PERIOD / 2 - PERIOD * $floor(cycles + 0.5)) ** 2 < 1e-12;
  endfunction

  function automatic void output_moved(int index, string name);
    if (!armed) return;
    if (changed[index] == $realtime) fail("glitch", {name, " changed twice in one time step"});
    changed[index] = $realtime;
    if (rst_n !== 1'b0 && !at_edge()) fail("registered", {name, " changed away from a clock edge"});
  endfunction

  always @(bias_en) output_moved(0, "bias_en");
  always @(clamp)   output_moved(1, "clamp");
  always @(ready)   output_moved(2, "ready");

  // stimulus helpers
  task automatic at_phase(real phase);
    @(posedge clk);
    #(phase);
  endtask

  // edges until the outputs read want, or -1 after limit edges
  task automatic edges_to(input logic [2:0] want, input int limit, output int edges);
    edges = -1;
    for (int count = 1; count <= limit; count++) begin
      @(posedge clk);
      #0.001;
      if (outputs() === want) begin
        edges = count;
        return;
      end
    end
  endtask

  task automatic expect_edges(string check, logic [2:0] want, int limit, int wanted);
    int edges;
    edges_to(want, limit, edges);
    if (edges != wanted)
      fail(check, $sformatf("outputs %b after %0d edges, expected after %0d", want, edges, wanted));
  endtask

  task automatic off(int cycles);
    en = 1'b0;
    repeat (cycles) @(posedge clk);
  endtask

  task automatic wake_to_on();
    expect_edges("wake", 3'b110, 6, 3);
    expect_edges("clamp release", 3'b100, WAKE_CYCLES + 4, WAKE_CYCLES);
    expect_edges("ready", 3'b101, SETTLE_CYCLES + 4, SETTLE_CYCLES);
  endtask

`ifdef MODEL
  // channel model on the same controls
  real  iinp = 0.0, iinn = 0.0, avdd, dvdd;
  real  outp, outn;
  logic model_ready;

  skarn_channel_model #(`MODEL_PARAMETERS) channel (
    .inp(iinp), .inn(iinn), .outp, .outn, .clk, .rst_n, .en, .ready(model_ready), .avdd, .dvdd
  );

  always @(posedge clk) begin
    #0.001;
    if (armed && model_ready !== ready) fail("model ready", $sformatf("model ready %b, sequencer %b", model_ready, ready));
  end

  // READY against 1 % settling of vod
  localparam int SAMPLES = 4000;
  real vod[SAMPLES];

  task automatic wake_settling(real current, int rest);
    real start, ready_at, final_vod, settled_at;
    int  tail;
    scenario = $sformatf("wake at %0.0f uA after %0d cycles off", current * 1e6, rest);
    en = 1'b0;
    iinp = current / 2;
    iinn = -current / 2;
    off(rest);
    at_phase(10.0);
    en = 1'b1;
    start = $realtime;
    ready_at = -1.0;
    for (int n = 0; n < SAMPLES; n++) begin
      #1.0;
      vod[n] = outp - outn;
      if (ready_at < 0 && model_ready === 1'b1) ready_at = $realtime - start;
    end

    tail = 100;
    final_vod = 0.0;
    for (int n = SAMPLES - tail; n < SAMPLES; n++) final_vod += vod[n] / tail;
    settled_at = 0.0;
    for (int n = 0; n < SAMPLES; n++)
      if ((vod[n] - final_vod) ** 2 > (SETTLE_BAND * final_vod) ** 2) settled_at = n + 1.0;

    // a final vod of the wrong sign or far too small would leave the settling check empty
    if (final_vod * current >= 0 || final_vod ** 2 < (0.5 * RF_NOMINAL * current) ** 2)
      fail("model output", $sformatf("final vod %.4f V", final_vod));
    if (ready_at < 0)
      fail("ready", $sformatf("no ready within %0d ns", SAMPLES));
    else if (ready_at < settled_at)
      fail("ready after settling", $sformatf("ready %.1f ns after en, 1 %% settling %.1f ns", ready_at, settled_at));
    $display("wake at %0.0f uA after %0d cycles off: final vod %.4f V, settled %.1f ns, ready %.1f ns after en",
             current * 1e6, rest, final_vod, settled_at, ready_at);
  endtask
`endif

  initial begin
    int      edges, cycles;
    realtime rise;

`ifdef MODEL
    if (!$value$plusargs("avdd=%f", avdd) || !$value$plusargs("dvdd=%f", dvdd))
      $fatal(1, "supplies not given: +avdd= and +dvdd= are needed");
`endif

    // power-on reset
    #5.0;
    rst_n = 1'b0;
    armed = 1'b1;
    #0.001;
    if (outputs() !== 3'b010) fail("reset", $sformatf("outputs %b in reset", outputs()));
    repeat (3) @(posedge clk);
    #10.0;
    rst_n = 1'b1;
    off(6);

`ifdef MODEL
    wake_settling(200e-6, 40);
    wake_settling(-200e-6, 40);
    wake_settling(400e-6, 40);
    wake_settling(-400e-6, 40);
    wake_settling(400e-6, 4);
`else
    // en rising and falling at every phase of the clock
    for (int step = 0; step < 50; step++) begin
      scenario = $sformatf("en edges %.1f ns after a clock edge", step + 0.5);
      off(4);
      at_phase(step + 0.5);
      en = 1'b1;
      rise = $realtime;
      wake_to_on();
      if ($realtime - rise > READY_LIMIT) fail("ready time", $sformatf("ready %.1f ns after en", $realtime - rise));
      repeat (3) @(posedge clk);
      #((step * 17) % 50 + 0.5);
      en = 1'b0;
      expect_edges("power-down", 3'b010, 6, 3);
    end

    // en dropped at each cycle of WAKE and SETTLE
    for (int cycle = 1; cycle <= WAKE_CYCLES + SETTLE_CYCLES + 1; cycle++) begin
      if (cycle <= WAKE_CYCLES) scenario = $sformatf("en dropped in WAKE cycle %0d", cycle);
      else if (cycle <= WAKE_CYCLES + SETTLE_CYCLES) scenario = $sformatf("en dropped in SETTLE cycle %0d", cycle - WAKE_CYCLES);
      else scenario = "en dropped in the first ON cycle";
      off(4);
      at_phase(20.0);
      en = 1'b1;
      expect_edges("wake", 3'b110, 6, 3);
      if (cycle > 1) repeat (cycle - 1) @(posedge clk);
      #20.0;
      en = 1'b0;
      expect_edges("power-down", 3'b010, 6, 3);
      repeat (WAKE_CYCLES + SETTLE_CYCLES) @(posedge clk);
    end

    // en pulses that fall between two edges are never seen
    for (int width = 1; width <= 46; width += 5) begin
      scenario = $sformatf("en pulse of %0d ns between edges", width);
      off(4);
      at_phase(2.0);
      en = 1'b1;
      #(width);
      en = 1'b0;
      edges_to(3'b110, 8, edges);
      if (edges != -1) fail("unseen pulse", $sformatf("bias_en rose %0d edges after the pulse", edges));
    end

    // pulses that hold an edge: bias_en for as many cycles as edges held, clamp and ready untouched
    for (int held = 1; held <= 3; held++) begin
      scenario = $sformatf("en pulse over %0d edges", held);
      off(4);
      at_phase(PERIOD - 0.5);
      en = 1'b1;
      fork
        begin
          #(PERIOD * (held - 1) + 1.0);
          en = 1'b0;
        end
      join_none
      expect_edges("wake", 3'b110, 6, 3);
      expect_edges("pulse length", 3'b010, held + 4, held);
    end

    // en low pulses in ON: unseen between edges, one OFF cycle when an edge is held
    scenario = "en low pulse between edges in ON";
    off(4);
    at_phase(5.0);
    en = 1'b1;
    wake_to_on();
    at_phase(2.0);
    en = 1'b0;
    #40.0;
    en = 1'b1;
    edges_to(3'b010, 6, edges);
    if (edges != -1) fail("unseen pulse", "power-down after a pulse between edges");

    scenario = "en low pulse over one edge in ON";
    at_phase(PERIOD - 0.5);
    en = 1'b0;
    fork
      begin
        #1.0;
        en = 1'b1;
      end
    join_none
    expect_edges("power-down", 3'b010, 6, 3);
    expect_edges("restart", 3'b110, 3, 1);
    expect_edges("clamp release", 3'b100, WAKE_CYCLES + 4, WAKE_CYCLES);
    expect_edges("ready", 3'b101, SETTLE_CYCLES + 4, SETTLE_CYCLES);

    // reset in mid-sequence, en held high
    for (int point = 0; point < 3; point++) begin
      cycles = point == 0 ? 5 : point == 1 ? WAKE_CYCLES + 3 : WAKE_CYCLES + SETTLE_CYCLES + 5;
      scenario = $sformatf("reset %0d cycles into the wake", cycles);
      off(4);
      at_phase(5.0);
      en = 1'b1;
      expect_edges("wake", 3'b110, 6, 3);
      repeat (cycles - 1) @(posedge clk);
      #10.0;
      rst_n = 1'b0;
      #0.001;
      if (outputs() !== 3'b010) fail("asynchronous reset", $sformatf("outputs %b right after reset", outputs()));
      repeat (3) @(posedge clk);
      #20.0;
      rst_n = 1'b1;
      wake_to_on();
    end
`endif

    scenario = "end";
    off(6);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2e6;
    $fatal(1, "sequencer bench did not finish");
  end

endmodule
