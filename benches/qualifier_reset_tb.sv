// Reset test of the wake-up qualifier: once power_good has cleared it, no output may be unknown.
`timescale 1ns / 1ps

module qualifier_reset_tb;

  localparam realtime HALF = 500.0;

  logic clock_raw, enable, power_good;  // unknown at the start, as at power-up
  logic clock_ready, gate_open;
  logic clock_running = 1'b0;

  int unknown_outputs = 0;
  int failures = 0;
  int cases = 0;
  bit cleared = 1'b0;

  wakeup_qualifier dut (.*);

  // Icarus 13 gives $isunknown of a concatenation as 1, so each output is tested on its own.
  task automatic check(input string where);
    if ($isunknown(clock_ready) || $isunknown(gate_open)) begin
      unknown_outputs++;
      $display("unknown output %s at %0.3f ns: clock_ready %b, gate_open %b", where, $realtime, clock_ready, gate_open);
    end
  endtask

  always @(clock_ready or gate_open) if (cleared) check("after a change");

  always #(HALF) if (clock_running) clock_raw = !clock_raw;

  // Every register is made unknown out of clear, so that the clear that
  // follows has an edge to act on, as the supply detector's release gives it.
  task automatic scramble();
    cleared = 1'b0;
    enable = 1'b1;
    power_good = 1'b1;
    #(1.0);
    force dut.count = 2'bxx;
    force dut.clock_ready = 1'bx;
    force dut.gate_open = 1'bx;
    #(1.0);
    release dut.count;
    release dut.clock_ready;
    release dut.gate_open;
  endtask

  // One clear with the given enable and clock_raw, then a whole wake-up and shut-down.
  task automatic reset_case(input logic enable_level, input int clock_state);
    string name;
    string clock_names[4] = '{"low", "high", "unknown", "running"};
    name = $sformatf("enable %b, clock_raw %s", enable_level, clock_names[clock_state]);
    scramble();
    enable = enable_level;
    clock_raw = clock_state == 1 ? 1'b1 : clock_state == 2 ? 1'bx : 1'b0;
    clock_running = clock_state == 3;
    #(10.0);
    power_good = 1'b0;
    #(0.01);
    cleared = 1'b1;
    check({"in clear, ", name});
    if (clock_ready !== 1'b0 || gate_open !== 1'b0) begin
      failures++;
      $display("FAIL outputs not low in clear, %s", name);
    end
    #(4.0 * HALF);
    check({"in clear later, ", name});

    clock_running = 1'b0;
    clock_raw = 1'b0;
    enable = 1'b1;
    #(100.0);
    power_good = 1'b1;
    clock_running = 1'b1;
    repeat (5) @(negedge clock_raw);
    #(0.01);
    check({"running, ", name});
    if (clock_ready !== 1'b1 || gate_open !== 1'b1) begin
      failures++;
      $display("FAIL no wake-up after the clear, %s", name);
    end
    #(HALF / 2.0);
    enable = 1'b0;
    @(negedge clock_raw);
    #(0.01);
    check({"shut down, ", name});
    clock_running = 1'b0;
    #(2.0 * HALF);
    cases++;
  endtask

  initial begin
    #(1.0);
    power_good = 1'b0;
    #(0.01);
    cleared = 1'b1;
    check("at power-up, enable and clock_raw unknown");
    cases++;
    #(10.0);
    power_good = 1'b1;
    #(10.0);

    for (int clock_state = 0; clock_state < 4; clock_state++) begin
      reset_case(1'b0, clock_state);
      reset_case(1'b1, clock_state);
      reset_case(1'bx, clock_state);
    end

    $display("%0d clears checked", cases);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
