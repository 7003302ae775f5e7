// Counts settled oscillator cycles after enable and opens the output gate on a low clock phase.
`timescale 1ns / 1ps

module wakeup_qualifier (
    input  logic clock_raw,
    input  logic enable,
    input  logic power_good,
    output logic clock_ready,
    output logic gate_open
);

  logic [1:0] count;
  logic       clear_n;

  assign clear_n = enable & power_good;

  // READY COUNTER
  // The clear is asynchronous because the clock stops with the core, so a
  // synchronous clear would leave a stale count for the next wake-up.
  always_ff @(posedge clock_raw or negedge clear_n) begin
    if (!clear_n) begin
      count       <= 2'd0;
      clock_ready <= 1'b0;
    end else if (!clock_ready) begin
      if (count == 2'd2) clock_ready <= 1'b1;
      else count <= count + 2'd1;
    end
  end

  // OUTPUT GATE
  // Updated only on the falling edge, so it never changes while clock_raw is
  // high and every output pulse is whole. Enable alone does not clear it: the
  // core is held on through gate_open until the phase in progress has ended.
  always_ff @(negedge clock_raw or negedge power_good) begin
    if (!power_good) gate_open <= 1'b0;
    else gate_open <= clock_ready;
  end

endmodule
