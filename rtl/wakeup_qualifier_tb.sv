// Self-checking testbench for the wake-up qualifier with a core that stops when core_on falls.
`timescale 1ns / 1ps

module wakeup_qualifier_tb;

  localparam realtime HALF = 500.0;  // 1 MHz clock_raw
  localparam realtime SETTLE = 0.1;

  logic clock_raw = 1'b0;
  logic enable;  // unknown until the reset below
  logic power_good;
  logic clock_ready, gate_open;
  logic core_on, clock_out;

  int failures = 0;
  int unknown_outputs = 0;
  bit reset_done = 1'b0;

  wakeup_qualifier dut (.*);

  assign core_on   = enable | gate_open;
  assign clock_out = clock_raw & gate_open;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t ns: %s", $realtime, message);
  endtask

  // CORE OSCILLATOR
  // Runs from a low phase while core_on is high. When core_on falls the latch
  // clear pulls clock_raw low at once, as in the circuit.
  always begin : oscillator
    wait (core_on === 1'b1);
    fork : running
      forever begin
        #(HALF) clock_raw = 1'b1;
        #(HALF) clock_raw = 1'b0;
      end
      wait (core_on !== 1'b1);
    join_any
    disable running;
    clock_raw = 1'b0;
  end

  // REFERENCE MODEL
  int edges_since_clear = 0;
  logic expected_ready = 1'b0;
  logic expected_gate = 1'b0;

  always @(posedge clock_raw)
    if (enable && power_good) edges_since_clear++;

  always @(negedge enable or negedge power_good) edges_since_clear = 0;

  always_comb expected_ready = enable && power_good && edges_since_clear >= 3;

  always @(negedge clock_raw or negedge power_good)
    expected_gate <= power_good ? expected_ready : 1'b0;

  // Compare after every input or clock event.
  always @(clock_raw or enable or power_good) begin
    #(SETTLE);
    if (reset_done) begin
      if (clock_ready !== expected_ready)
        fail($sformatf("clock_ready %b, expected %b", clock_ready, expected_ready));
      if (gate_open !== expected_gate)
        fail($sformatf("gate_open %b, expected %b", gate_open, expected_gate));
    end
  end

  // MONITORS
  // gate_open must only change while clock_raw is low.
  always @(gate_open)
    if (reset_done && power_good && clock_raw !== 1'b0) fail("gate_open changed while clock_raw was high");

  // Every output pulse must be a whole clock_raw phase.
  realtime pulse_start = 0.0;
  int output_pulses = 0;
  always @(posedge clock_out) begin
    pulse_start = $realtime;
    if (reset_done && clock_raw !== 1'b1) fail("clock_out rose without a clock_raw edge");
  end
  always @(negedge clock_out)
    if (reset_done && power_good) begin
      output_pulses++;
      if ($realtime - pulse_start < HALF - 1.0 || $realtime - pulse_start > HALF + 1.0)
        fail($sformatf("runt output pulse of %0.1f ns", $realtime - pulse_start));
    end

  always @(clock_ready or gate_open)
    if (reset_done && (^{clock_ready, gate_open} === 1'bx)) begin
      unknown_outputs++;
      $display("unknown output at %0t: %b %b", $realtime, clock_ready, gate_open);
    end

  // DIRECTED CHECKS
  realtime enable_rise, ready_rise, enable_fall;

  task automatic wake_up;
    if (core_on !== 1'b0) fail("wake-up started with the core running");
    enable = 1'b1;
    enable_rise = $realtime;
    @(posedge clock_ready);
    ready_rise = $realtime;
    if (ready_rise - enable_rise < 5 * HALF - 1.0 || ready_rise - enable_rise > 5 * HALF + 1.0)
      fail($sformatf("clock_ready after %0.1f ns, expected the third rising edge", ready_rise - enable_rise));
    @(posedge gate_open);
    if ($realtime - ready_rise < HALF - 1.0 || $realtime - ready_rise > HALF + 1.0)
      fail("gate_open did not open at the first falling edge after clock_ready");
    repeat (3) @(posedge clock_raw);
  endtask

  // Drop enable at a given delay after a rising clock_raw edge.
  task automatic shut_down(input realtime phase);
    realtime expected_close;
    @(posedge clock_raw);
    #(phase);
    enable = 1'b0;
    enable_fall = $realtime;
    #(SETTLE);
    if (clock_ready !== 1'b0) fail("clock_ready not cleared at once by enable low");
    if (gate_open !== 1'b1) fail("gate_open closed before a falling edge");
    @(negedge gate_open);
    expected_close = (phase < HALF) ? enable_fall - phase + HALF : enable_fall - phase + 3 * HALF;
    if ($realtime < expected_close - 1.0 || $realtime > expected_close + 1.0)
      fail($sformatf("gate closed at %0.1f ns, expected %0.1f ns", $realtime, expected_close));
    #(SETTLE);
    if (core_on !== 1'b0) fail("core_on still high after the gate closed");
    #(2 * HALF);
    if (clock_raw !== 1'b0) fail("clock_raw running with the core off");
  endtask

  realtime phases[6] = '{10.0, 250.0, 490.0, 510.0, 750.0, 990.0};

  initial begin
    // Reset with no supply and no enable.
    #(1.0);
    enable = 1'b0;
    power_good = 1'b0;
    #(20.0);
    reset_done = 1'b1;
    if ((^{clock_ready, gate_open} === 1'bx)) unknown_outputs++;
    if (clock_ready !== 1'b0 || gate_open !== 1'b0) fail("outputs not low in reset");
    #(100.0);
    power_good = 1'b1;
    #(300.0);
    if ((^{clock_ready, gate_open} === 1'bx)) unknown_outputs++;

    // Wake-up and shut-down at several phases of clock_raw.
    foreach (phases[i]) begin
      wake_up();
      shut_down(phases[i]);
      #(1000.0);
    end

    // A 100 ns enable low pulse, in the high and in the low phase.
    wake_up();
    @(posedge clock_raw);
    #(200.0);
    enable = 1'b0;
    #(100.0);
    enable = 1'b1;
    repeat (5) @(posedge clock_raw);
    if (clock_ready !== 1'b1) fail("clock_ready not back three edges after a short enable low");
    @(posedge clock_raw);
    #(HALF + 200.0);
    enable = 1'b0;
    #(100.0);
    enable = 1'b1;
    repeat (5) @(posedge clock_raw);
    if (clock_ready !== 1'b1) fail("clock_ready not back after a short enable low in the low phase");
    shut_down(100.0);
    #(1000.0);

    // Enable dropped and raised again mid-count.
    enable = 1'b1;
    enable_rise = $realtime;
    repeat (2) @(posedge clock_raw);
    #(100.0);
    enable = 1'b0;
    #(SETTLE);
    if (core_on !== 1'b0) fail("core held on before clock_ready");
    #(700.0);
    enable = 1'b1;
    enable_rise = $realtime;
    @(posedge clock_ready);
    if ($realtime - enable_rise < 5 * HALF - 1.0 || $realtime - enable_rise > 5 * HALF + 1.0)
      fail("a stale count shortened the wake-up after re-enable");
    repeat (3) @(posedge clock_raw);

    // Supply loss while running.
    #(200.0);
    power_good = 1'b0;
    #(SETTLE);
    if (clock_ready !== 1'b0 || gate_open !== 1'b0) fail("power_good low did not clear the outputs");
    #(1000.0);
    power_good = 1'b1;
    repeat (2) @(posedge clock_raw);
    #(SETTLE);
    if (clock_ready !== 1'b0) fail("clock_ready early after supply loss");
    @(posedge clock_raw);
    #(SETTLE);
    if (clock_ready !== 1'b1) fail("clock_ready not set on the third edge after supply loss");
    repeat (2) @(posedge clock_raw);
    shut_down(300.0);
    #(1000.0);

    if (output_pulses < 20) fail($sformatf("only %0d output pulses seen", output_pulses));
    $display("output_pulses = %0d", output_pulses);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(200000.0);
    fail("testbench timed out");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
