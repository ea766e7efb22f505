`timescale 1ns/1ps

module skarn_seq_reset_tb;

  localparam real PERIOD = 50.0;
  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en;
  wire  bias_en, clamp, ready;

  skarn_seq seq (.clk, .rst_n, .en, .bias_en, .clamp, .ready);

  always #(PERIOD / 2) clk = ~clk;

  int    unknowns = 0;
  string request;

  task automatic sample(string when);
    if ($isunknown(bias_en)) begin unknowns++; $display("UNKNOWN bias_en is %b %s, en %s", bias_en, when, request); end
    if ($isunknown(clamp))   begin unknowns++; $display("UNKNOWN clamp is %b %s, en %s", clamp, when, request); end
    if ($isunknown(ready))   begin unknowns++; $display("UNKNOWN ready is %b %s, en %s", ready, when, request); end
  endtask

  task automatic cycles(int count, string when);
    for (int cycle = 1; cycle <= count; cycle++) begin
      @(posedge clk);
      #1.0;
      sample($sformatf("%s, edge %0d", when, cycle));
      @(negedge clk);
      #1.0;
      sample($sformatf("%s, after edge %0d", when, cycle));
    end
  endtask

  // every flop starts unknown, and en holds one level from power-up
  initial begin
    if (!$value$plusargs("en=%s", request) || !(request == "0" || request == "1" || request == "x"))
      $fatal(1, "+en=0, +en=1 or +en=x is needed");
    en = request == "0" ? 1'b0 : request == "1" ? 1'b1 : 1'bx;

    #10.0;
    rst_n = 1'b0;
    #0.001;
    sample("as reset is asserted");
    cycles(RESET_CYCLES, "in reset");
    @(posedge clk);
    #20.0;
    rst_n = 1'b1;

    // an unknown en reaches the outputs from the third edge after the release, so the count stops
    // there and starts again once a low en has passed the synchroniser
    if (request == "x") begin
      cycles(2, "after release");
      #5.0;
      en = 1'b0;
      repeat (2) @(posedge clk);
      cycles(RUN_CYCLES, "after en settles low");
    end else begin
      cycles(RUN_CYCLES, "after release");
    end

    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
