// Prints every clock_raw edge of the model for one run pulse that ends in a high phase.
`timescale 1ns / 1ps

module festrimclock_model_clock_tb;

  logic run = 1'b0;
  logic clock_raw;

  festrimclock_model model (.run, .freq_code(7'd0), .tap_code(5'd0), .clock_raw);

  always @(clock_raw) if ($realtime > 0) $display("edge %0.3f %0d", $realtime, clock_raw);

  initial begin
    #100 run = 1'b1;
    #3400 run = 1'b0;
    #3000 $finish;
  end

endmodule
