`timescale 1ns / 1ps

module sequencer_reset_bench;

  logic clk = 1'bx;
  logic pd = 1'bx;
  logic [5:0] dout = 'x;
  logic running = 1'b0;
  int seed = 3;

  wire cal;
  wire hold;
  wire [35:0] trim;
  wire valid;
  wire [38:0] outputs = {valid, hold, cal, trim};
  logic [38:0] unknown = '0;

  sequencer dut (
    .clk(clk),
    .pd(pd),
    .dout(dout),
    .cal(cal),
    .hold(hold),
    .trim(trim),
    .valid(valid)
  );

  // Check bit by bit, because $isunknown in Icarus 13 reports a known
  // concatenation as unknown.
  task automatic sample();
    for (int n = 0; n < 39; n++) begin
      if (outputs[n] !== 1'b0 && outputs[n] !== 1'b1) unknown[n] = 1'b1;
    end
  endtask

  initial begin
    #20.0;
    pd = 1'b1;
    #1.0;
    sample();

    // clock and codes start under pd
    running = 1'b1;
    #20.0;
    sample();
    @(posedge clk);
    #2.0;
    pd = 1'b0;

    repeat (80) begin
      @(negedge clk);
      sample();
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

  always begin
    wait (running);
    clk = 1'b1;
    #1.5;
    clk = 1'b0;
    #3.5;
  end

  always @(posedge clk) dout <= $random(seed);

endmodule
