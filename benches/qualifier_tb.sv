// Self-checking bench of the wake-up qualifier, clocked by the real-number model of the core.
`timescale 1ns / 1ps

module qualifier_tb;

  localparam realtime SUPPLY_RISE = 500.0;  // supply detector, core_on to power_good
  localparam realtime SUPPLY_DECAY = 200.0;  // switched supply after core_on falls
  localparam realtime SETTLE = 0.01;
  localparam real PHASE_TOLERANCE = 0.01;  // of a half period
  localparam realtime WAIT_LIMIT = 20000.0;
  localparam int READY_EDGE = 3;  // first edge, then two counted cycles
  localparam int POINTS = 3;

  logic enable;  // unknown until the clear below
  logic supply_fault = 1'b0;
  logic power_good;
  logic [6:0] freq_code = 7'd64;
  logic [4:0] tap_code = 5'd16;
  logic clock_raw, clock_ready, gate_open;
  logic core_on, clock_out;

  wakeup_qualifier dut (
      .clock_raw,
      .enable,
      .power_good,
      .clock_ready,
      .gate_open
  );

  festrimclock_model model (
      .run(core_on),
      .freq_code,
      .tap_code,
      .clock_raw
  );

  assign core_on   = enable | gate_open;
  assign clock_out = clock_raw & gate_open;

  int failures = 0;
  bit cleared = 1'b0;
  string case_name = "power-up";
  realtime half_period = 500.0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL [%s] at %0.3f ns: %s", case_name, $realtime, message);
  endtask

  // SUPPLY DETECTOR
  // power_good rises once the switched supply has been up for SUPPLY_RISE and
  // falls SUPPLY_DECAY after core_on, so a short enable low pulse keeps it.
  // supply_fault pulls it low at once, as a collapsed supply would.
  initial begin : detector
    #(1.0);
    enable = 1'b0;  // from unknown, so the qualifier's clear sees an edge
    power_good = 1'b0;
    #(1.0) cleared = 1'b1;
    forever begin
      if (supply_fault) begin
        power_good = 1'b0;
        wait (!supply_fault);
      end else if (core_on !== 1'b1) begin
        if (power_good === 1'b1) begin
          fork : decay
            #(SUPPLY_DECAY);
            wait (core_on === 1'b1 || supply_fault);
          join_any
          disable decay;
          if (core_on !== 1'b1 && !supply_fault) power_good = 1'b0;
        end else wait (core_on === 1'b1 || supply_fault);
      end else if (power_good !== 1'b1) begin
        fork : rise
          #(SUPPLY_RISE);
          wait (core_on !== 1'b1 || supply_fault);
        join_any
        disable rise;
        if (core_on === 1'b1 && !supply_fault) power_good = 1'b1;
      end else wait (core_on !== 1'b1 || supply_fault);
    end
  end

  // EDGE TIMES
  realtime raw_rise = -1.0e9, raw_fall = -1.0e9;
  realtime out_rise = -1.0e9, out_fall = -1.0e9;
  int output_pulses = 0;
  int supply_cuts = 0;

  always @(posedge clock_raw) begin
    raw_rise = $realtime;
    if (core_on !== 1'b1) fail("clock_raw rose with the core off");
    if (raw_rise - raw_fall < (1.0 - PHASE_TOLERANCE) * half_period)
      fail($sformatf("clock_raw low phase of %0.3f ns", raw_rise - raw_fall));
  end

  // Every high phase is whole, the last one too: the core is held on until it ends.
  always @(negedge clock_raw) begin
    raw_fall = $realtime;
    if (raw_fall - raw_rise < (1.0 - PHASE_TOLERANCE) * half_period || raw_fall - raw_rise > (1.0 + PHASE_TOLERANCE) * half_period)
      fail($sformatf("clock_raw high phase of %0.3f ns", raw_fall - raw_rise));
  end

  // REFERENCE
  int edges_since_release = 0;
  logic expected_gate = 1'b0;

  function automatic logic expected_ready();
    return enable === 1'b1 && power_good === 1'b1 && edges_since_release >= READY_EDGE;
  endfunction

  always @(posedge clock_raw) if (enable === 1'b1 && power_good === 1'b1) edges_since_release++;

  always @(negedge enable or negedge power_good) edges_since_release = 0;

  always @(negedge clock_raw or negedge power_good) expected_gate = power_good === 1'b1 && expected_ready();

  always @(clock_raw or enable or power_good) begin
    #(SETTLE);
    if (cleared) begin
      if (clock_ready !== expected_ready())
        fail($sformatf("clock_ready %b, expected %b after %0d edges", clock_ready, expected_ready(), edges_since_release));
      if (gate_open !== expected_gate) fail($sformatf("gate_open %b, expected %b", gate_open, expected_gate));
    end
  end

  // OUTPUT MONITORS
  always @(posedge clock_ready) begin : ready_rise
    realtime now;
    now = $realtime;
    #(SETTLE);
    if (raw_rise != now) fail("clock_ready rose off a clock_raw rising edge");
    if (edges_since_release != READY_EDGE) fail($sformatf("clock_ready after %0d counted edges", edges_since_release));
  end

  always @(negedge clock_ready) begin : ready_fall
    #(SETTLE);
    if (enable === 1'b1 && power_good === 1'b1) fail("clock_ready fell with enable and power_good high");
  end

  always @(negedge enable) begin : enable_fall
    #(SETTLE);
    if (clock_ready !== 1'b0) fail("clock_ready not cleared at once by enable low");
  end

  // The gate moves only on a falling edge of clock_raw, or closes with power_good.
  always @(gate_open) begin : gate_change
    realtime now;
    now = $realtime;
    #(SETTLE);
    if (cleared && raw_fall != now && !(gate_open === 1'b0 && power_good === 1'b0))
      fail($sformatf("gate_open went %b off a clock_raw falling edge", gate_open));
  end

  // Output edges are clock_raw edges, so every output phase is a whole one.
  always @(posedge clock_out) begin : output_rise
    realtime now;
    now = $realtime;
    out_rise = now;
    #(SETTLE);
    if (!cleared) disable output_rise;
    if (raw_rise != now) fail("clock_out rose off a clock_raw rising edge");
    if (now - out_fall < (1.0 - PHASE_TOLERANCE) * half_period)
      fail($sformatf("output low phase of %0.3f ns", now - out_fall));
  end

  always @(negedge clock_out) begin : output_fall
    realtime now;
    now = $realtime;
    out_fall = now;
    #(SETTLE);
    if (!cleared) disable output_fall;
    if (power_good === 1'b0) supply_cuts++;
    else begin
      output_pulses++;
      if (raw_fall != now) fail("clock_out fell off a clock_raw falling edge");
      if (now - out_rise < (1.0 - PHASE_TOLERANCE) * half_period)
        fail($sformatf("output high phase of %0.3f ns", now - out_rise));
    end
  end

  // STEPS
  int wakeups = 0;
  int shutdowns = 0;

  task automatic wait_ready();
    fork : ready_wait
      @(posedge clock_ready);
      begin
        #(WAIT_LIMIT);
        fail("clock_ready did not rise");
      end
    join_any
    disable ready_wait;
  endtask

  task automatic wait_gate(input logic level);
    fork : gate_wait
      wait (gate_open === level);
      begin
        #(WAIT_LIMIT);
        fail($sformatf("gate_open did not go %b", level));
      end
    join_any
    disable gate_wait;
  endtask

  task automatic wake_up();
    if (core_on !== 1'b0 || clock_raw !== 1'b0) fail("wake-up started with the core running");
    enable = 1'b1;
    wait_ready();
    wait_gate(1'b1);
    wakeups++;
    repeat (3) @(posedge clock_raw);
  endtask

  // Enable falls a given share of the period after a rising edge of clock_raw.
  task automatic shut_down(input real share);
    realtime rise, expected_close;
    @(posedge clock_raw);
    rise = $realtime;
    #(share * 2.0 * half_period);
    enable = 1'b0;
    #(SETTLE);
    if (gate_open !== 1'b1 || core_on !== 1'b1) fail("core released before the phase ended");
    wait_gate(1'b0);
    expected_close = rise + (share < 0.5 ? 1.0 : 3.0) * half_period;
    if ($realtime < expected_close - SETTLE || $realtime > expected_close + SETTLE)
      fail($sformatf("gate closed %0.3f ns after the rising edge, expected %0.3f ns", $realtime - rise, expected_close - rise));
    #(SETTLE);
    if (core_on !== 1'b0) fail("core_on still high after the gate closed");
    #(4.0 * half_period);
    if (clock_raw !== 1'b0 || power_good !== 1'b0) fail("core or supply still up after shut-down");
    shutdowns++;
  endtask

  task automatic enable_pulse(input real share);
    @(posedge clock_raw);
    #(share * 2.0 * half_period);
    enable = 1'b0;
    #(100.0);
    enable = 1'b1;
  endtask

  task automatic supply_loss(input real share);
    @(posedge clock_raw);
    #(share * 2.0 * half_period);
    supply_fault = 1'b1;
    #(SETTLE);
    if (clock_ready !== 1'b0 || gate_open !== 1'b0) fail("power_good low did not clear the outputs");
    #(1000.0);
    supply_fault = 1'b0;
  endtask

  // OPERATING POINTS
  int point_freq[POINTS] = '{64, 0, 127};
  int point_tap[POINTS] = '{16, 0, 31};
  real point_temp[POINTS] = '{27.0, -40.0, 125.0};
  real point_vdd[POINTS] = '{1.8, 1.62, 1.98};
  real shares[6] = '{0.02, 0.25, 0.49, 0.51, 0.75, 0.98};

  initial begin
    #(20.0);
    if (clock_ready !== 1'b0 || gate_open !== 1'b0 || clock_raw !== 1'b0) fail("outputs not low after power-up");

    for (int point = 0; point < POINTS; point++) begin
      freq_code = point_freq[point];
      tap_code = point_tap[point];
      model.temp_c = point_temp[point];
      model.vdd = point_vdd[point];
      half_period = model.period_ns(freq_code, tap_code, model.temp_c, model.vdd) / 2.0;
      $display("point %0d: codes %0d, %0d at %0.1f C, %0.2f V, period %0.3f ns", point, freq_code, tap_code, model.temp_c,
               model.vdd, 2.0 * half_period);

      foreach (shares[i]) begin
        case_name = $sformatf("point %0d, enable low at %0.2f of the period", point, shares[i]);
        wake_up();
        shut_down(shares[i]);
      end

      case_name = $sformatf("point %0d, 100 ns enable low in the high phase", point);
      wake_up();
      enable_pulse(0.2);
      wait_ready();
      wait_gate(1'b1);

      case_name = $sformatf("point %0d, 100 ns enable low in the low phase", point);
      enable_pulse(0.7);
      wait_ready();
      wait_gate(1'b1);
      shut_down(0.3);

      case_name = $sformatf("point %0d, 100 ns enable low mid-count", point);
      enable = 1'b1;
      @(posedge clock_raw);
      enable_pulse(0.3);
      wait_ready();
      wait_gate(1'b1);
      shut_down(0.6);

      case_name = $sformatf("point %0d, re-enable mid-count after the supply decayed", point);
      enable = 1'b1;
      repeat (2) @(posedge clock_raw);
      #(0.6 * half_period);
      enable = 1'b0;
      #(SETTLE);
      if (core_on !== 1'b0) fail("core held on before clock_ready");
      #(SUPPLY_DECAY + 4.0 * half_period);
      if (clock_raw !== 1'b0 || power_good !== 1'b0) fail("core or supply still up after enable fell mid-count");
      wake_up();
      shut_down(0.6);

      case_name = $sformatf("point %0d, supply collapse in the high phase", point);
      wake_up();
      supply_loss(0.2);
      wait_ready();
      wait_gate(1'b1);

      case_name = $sformatf("point %0d, supply collapse in the low phase", point);
      supply_loss(0.8);
      wait_ready();
      wait_gate(1'b1);
      shut_down(0.1);

      case_name = $sformatf("point %0d, supply collapse while the last phase ends", point);
      wake_up();
      @(posedge clock_raw);
      #(0.2 * half_period);
      enable = 1'b0;
      #(0.2 * half_period);
      supply_fault = 1'b1;
      #(SETTLE);
      if (gate_open !== 1'b0 || core_on !== 1'b0) fail("power_good low did not release the core");
      #(1000.0);
      supply_fault = 1'b0;
      #(SUPPLY_RISE + 4.0 * half_period);
      if (core_on !== 1'b0 || clock_raw !== 1'b0) fail("the core restarted with enable low");
    end

    case_name = "summary";
    $display("%0d wake-ups, %0d shut-downs, %0d output pulses, %0d pulses cut by power_good", wakeups, shutdowns, output_pulses,
             supply_cuts);
    if (wakeups != 10 * POINTS) fail($sformatf("%0d wake-ups, expected %0d", wakeups, 10 * POINTS));
    if (shutdowns != 10 * POINTS) fail($sformatf("%0d shut-downs, expected %0d", shutdowns, 10 * POINTS));
    if (supply_cuts != 2 * POINTS) fail($sformatf("%0d pulses cut by power_good, expected %0d", supply_cuts, 2 * POINTS));
    if (output_pulses < 20 * POINTS) fail($sformatf("only %0d output pulses", output_pulses));
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(5.0e6);
    fail("the bench ran out of time");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
