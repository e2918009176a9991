`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic [7:0]  in,
  output logic [6:0]  out_high,
  output logic [31:0] out_low
);

  logic cal;
  logic hold;
  logic [35:0] trim;
  logic valid;

  sequencer core (
    .clk(in[6]),
    .pd(in[7]),
    .dout(in[5:0]),
    .cal(cal),
    .hold(hold),
    .trim(trim),
    .valid(valid)
  );

  // ivlng stalls on a port wider than 32 bits, so the output word is split
  assign {out_high, out_low} = {valid, hold, cal, trim};

endmodule
