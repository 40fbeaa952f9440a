`timescale 1ns / 1ps

module pienar_sar_tb;

  // libc exit ends the run with a status and no simulator messages after the result line
  import "DPI-C" function void exit(input int status);

  localparam realtime PERIOD = 30517.578ns;  // 32.768 kHz
  localparam realtime SETTLE = 1ns;
  localparam realtime PRECHARGE = 2ns;
  localparam realtime STABLE = 10us;         // code settled before a window opens
  localparam int TIMEOUT_PERIODS = 20;

  logic       clk = 1'b0;
  logic       ready = 1'b0;
  logic       one = 1'b0;
  logic       zero = 1'b0;
  logic       por_n = 1'b0;
  logic       recal = 1'b1;
  logic [4:0] code;
  logic       done;
  logic       integ;
  logic       fire;
  logic [7:0] packed_outputs;

  int passed = 0;
  int failed = 0;
  int target = 0;
  bit held = 1'b0;              // a code is held
  logic [4:0] held_code = '0;   // the code that CODE shows outside a search
  bit resuming = 1'b0;          // this wake keeps the held code
  realtime high_time = PERIOD / 2;
  realtime decide_delay = 50ns;

  // DEVICES UNDER TEST
  pienar_sar dut (
    .clk   (clk),
    .ready (ready),
    .one   (one),
    .zero  (zero),
    .por_n (por_n),
    .recal (recal),
    .code  (code),
    .done  (done),
    .integ (integ),
    .fire  (fire)
  );

  pienar_sar_cosim wrapper (
    .inputs  ({clk, ready, one, zero, por_n, recal}),
    .outputs (packed_outputs)
  );

  // CHECKS
  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.3f ns, target %0d, D %0.2f: %s (code %b done %b integ %b fire %b)",
               $realtime, target, high_time / PERIOD, message, code, done, integ, fire);
    end
  endtask

  function automatic bit same_time(input realtime first, input realtime second);
    return first - second < 0.001 && second - first < 0.001;
  endfunction

  // CLOCK
  initial begin
    forever begin
      #(PERIOD - high_time);
      clk = 1'b1;
      #(high_time);
      clk = 1'b0;
    end
  end

  // COMPARATOR
  // ONE or ZERO resolves decide_delay after FIRE rises and both fall PRECHARGE
  // after FIRE falls. A SAR that reads the decision at any other time, or keeps
  // FIRE high, ends on a wrong code or stops.
  always @(posedge fire) begin
    if (live()) begin
      bit above;
      above = int'(code) > target;
      #(decide_delay);
      if (fire) begin
        one = above;
        zero = !above;
      end
    end
  end

  always @(negedge fire) begin
    #(PRECHARGE);
    if (!fire) begin
      one = 1'b0;
      zero = 1'b0;
    end
  end

  // EDGE MONITORS
  // With --x-initial-edge every edge event triggers once at time zero, whatever the
  // level, so the monitors ignore that instant.
  function automatic bit live();
    return $realtime > 0;
  endfunction

  realtime edge_time = -1.0;         // latest clk edge
  realtime previous_edge = -1.0;     // the edge before it
  realtime ready_time = -1.0;
  realtime capture_time = -1.0;      // first edge with ready high
  realtime window_time = -1.0;       // latest window opening
  realtime decision_time = -1.0;     // latest rise of ONE or ZERO
  realtime code_time = -1.0;         // latest change of code
  realtime done_time = -1.0;
  bit      window_rising = 1'b0;     // latest window opened at a rising edge
  bit      first_rising = 1'b0;      // first window opened at a rising edge
  int      falls_since_ready = 0;
  int      windows = 0;
  int      decisions = 0;
  logic [4:0] expected_code = '0;    // trial code the bench expects

  always @(clk) begin
    if (live()) begin
      previous_edge = edge_time;
      edge_time = $realtime;
      if (ready && !clk) falls_since_ready++;
      if (ready && !done && capture_time < 0) begin
        capture_time = $realtime;
        #(SETTLE);
        if (!resuming) check(code == 5'b10000, "10000 set at the capture edge");
      end
    end
  end

  always @(code) if (live()) code_time = $realtime;

  always @(posedge ready) begin
    if (live()) begin
      ready_time = $realtime;
      capture_time = -1.0;
      window_time = -1.0;
      decision_time = -1.0;
      done_time = -1.0;
      falls_since_ready = 0;
      windows = 0;
      decisions = 0;
      expected_code = 5'b10000;
    end
  end

  always @(posedge integ) begin
    if (live()) begin
      check(same_time($realtime, edge_time), "integ rises on a clk edge");
      check(!done, "no window opens after done");
      check(!resuming, "no window opens on a held-code wake");
      check(windows < 5, "five windows at most");
      if (windows == 0) begin
        check(capture_time >= 0 && same_time(previous_edge, capture_time),
              "first window opens at the edge after the capture edge");
        first_rising = clk;
      end else begin
        check(decision_time > previous_edge && decision_time < $realtime,
              "window opens at the first edge after the decision");
        check(clk != window_rising, "windows alternate in polarity");
      end
      check($realtime - code_time >= STABLE,
            $sformatf("code settled %0.3f us before the window opens", ($realtime - code_time) * 1.0e-3));
      check(code == expected_code, $sformatf("window %0d tests %b", windows, expected_code));
      window_rising = clk;
      window_time = $realtime;
    end
  end

  always @(negedge integ) begin
    if (live() && ready) begin
      check(same_time($realtime, decision_time), "integ falls with the decision");
      check(!fire, "fire falls with integ");
    end
  end

  always @(posedge fire) begin
    if (live()) begin
      check(same_time($realtime, edge_time) && clk == window_rising, "fire rises on an edge of the window's polarity");
      check(integ, "integ is high as fire rises");
      check(same_time($realtime - window_time, PERIOD), "window lasts one period");
      windows++;
    end
  end

  always @(negedge fire) begin
    if (live() && ready) check(same_time($realtime, decision_time), "fire falls with the decision");
  end

  // Each decision gives the next trial code at once, with FIRE and INTEG low.
  always @(posedge one or posedge zero) begin
    logic [4:0] trial;
    if (live()) begin
      decision_time = $realtime;
      decisions++;
      trial = expected_code & -expected_code;
      expected_code = (one ? expected_code & ~trial : expected_code) | (trial >> 1);
      if (decisions == 5) expected_code = 5'(target);
      #(SETTLE / 2);
      check(!fire && !integ, "the decision drops fire and integ");
      if (decisions == 5 && held && (target == 0 || target == 31)) expected_code = held_code;
      check(code == expected_code, $sformatf("code %b after decision %0d, expected %b", code, decisions,
                                             expected_code));
    end
  end

  // done only while clk is low, so the gated clock falls only with clk
  always @(negedge dut.sar_clk) begin
    if (live()) check(!clk, "the clock gate cuts no pulse");
  end

  always @(posedge done) begin
    if (live()) begin
      done_time = $realtime;
      check(!clk, "done rises while clk is low");
      if (resuming) begin
        check(falls_since_ready == 2 && same_time($realtime, edge_time),
              $sformatf("held-code done at falling edge %0d after ready", falls_since_ready));
      end else if (first_rising) begin
        check(same_time($realtime, edge_time) && edge_time > decision_time && previous_edge < decision_time,
              "done at the falling edge after the fifth decision");
      end else begin
        check(same_time($realtime, decision_time), "done with the fifth decision");
      end
      if (!resuming)
        check($realtime - ready_time <= 8.0 * PERIOD + (high_time > decide_delay ? high_time : decide_delay),
              $sformatf("done %0.3f us after ready, beyond the worst phase", ($realtime - ready_time) * 1.0e-3));
    end
  end

  // WRAPPER AND RESET STATE
  // Sampled half a settling time after each clk edge, away from every change of ready.
  // A process that waited on ready as well, and resumed from a delay in the same time
  // slot as ready fell, made Verilator 5.046 miss the asynchronous reset of the DUT.
  always @(clk) begin
    #(SETTLE / 2);
    check(packed_outputs == {code, done, integ, fire}, "wrapper matches the core");
    if (!ready) check({code, done, integ, fire} == {held_code, 3'b000}, "held code alone while ready is low");
    if (ready && capture_time < 0) check(code == held_code, "held code before the capture edge");
    if (ready && resuming) check(code == held_code && !integ && !fire, "held code alone in a held-code wake");
  end

  // CALIBRATION RUNS
  task automatic wait_done();
    fork
      begin
        wait (done);
      end
      begin
        #(TIMEOUT_PERIODS * PERIOD);
      end
    join_any
    disable fork;
  endtask

  // A search from a wake that ends at 0 or 31 keeps the code held before it.
  task automatic finish_calibration(input int goal);
    logic [4:0] kept;

    wait_done();
    #(SETTLE);
    if (!held || (goal != 0 && goal != 31)) held_code = 5'(goal);
    held = 1'b1;
    check(done, "done rises");
    check(dut.kept == 5'(goal), $sformatf("search ends on %0d", dut.kept));
    check(code == held_code, $sformatf("final code %0d, held %0d", code, held_code));
    check(windows == 5 && decisions == 5, $sformatf("%0d windows, %0d decisions", windows, decisions));

    kept = code;
    repeat (4) @(posedge clk);
    #(SETTLE);
    check(code == kept && done && !integ && !fire && dut.held_code == held_code, "code held after done");
  endtask

  // Held-code wake: no window, done at the second falling edge after ready
  task automatic finish_wake();
    wait_done();
    #(SETTLE);
    check(done, "done rises on a held-code wake");
    check(code == held_code, $sformatf("held code %0d after the wake", code));
    check(windows == 0, $sformatf("%0d windows on a held-code wake", windows));
    repeat (4) @(posedge clk);
    #(SETTLE);
    check(code == held_code && done && !integ && !fire, "code held after the wake");
    resuming = 1'b0;
  endtask

  task automatic reset_and_release(input int goal, input real phase);
    target = goal;
    ready = 1'b0;
    #(SETTLE);
    check({code, done, integ, fire} == {held_code, 3'b000}, "asynchronous reset");
    repeat (3) @(posedge clk);
    #(phase * PERIOD);
    resuming = held && !recal;
    ready = 1'b1;
    por_n = 1'b1;
  endtask

  // SEQUENCE
  // ready at four phases after a rising edge, each duty cycle on the high side
  // and the low side of it
  real phases[4] = '{0.25, 0.75, 0.02, 0.98};
  real duties[3] = '{0.4, 0.5, 0.6};
  realtime delays[3] = '{2ns, 50ns, 300ns};

  initial begin
    #(SETTLE);
    check({code, done, integ, fire} == '0, "all zero at time zero");

    // Ready before the first clk edge, RECAL ignored at power-up
    #(1us);
    recal = 1'b0;
    ready = 1'b1;
    por_n = 1'b1;
    finish_calibration(target);
    recal = 1'b1;

    // Every target from each phase of ready, at each duty cycle and decision delay
    for (int duty = 0; duty < 3; duty++) begin
      for (int goal = 0; goal < 32; goal++) begin
        high_time = duties[duty] * PERIOD;
        decide_delay = delays[(goal + duty) % 3];
        reset_and_release(goal, phases[goal % 4]);
        finish_calibration(goal);
      end
    end
    high_time = PERIOD / 2;
    decide_delay = 50ns;

    // Ready lost during a search, with the decision pending and after it
    for (int n = 0; n < 2; n++) begin
      reset_and_release(21, phases[0]);
      repeat (4) @(posedge clk);
      if (n == 0) begin
        @(posedge fire);
        #(decide_delay / 2);
      end else begin
        #(0.3 * PERIOD);
      end
      check(integ || fire || code != '0, "search running before ready falls");
      ready = 1'b0;
      #(SETTLE);
      check({code, done, integ, fire} == {held_code, 3'b000}, "ready falling mid-search clears the state");
      repeat (2) @(posedge clk);
      #(phases[2] * PERIOD);
      ready = 1'b1;
      finish_calibration(21);
    end

    // Held-code wakes from each phase of ready
    recal = 1'b0;
    for (int n = 0; n < 4; n++) begin
      high_time = duties[n % 3] * PERIOD;
      reset_and_release(n == 0 ? 3 : 28, phases[n]);
      finish_wake();
    end
    high_time = PERIOD / 2;

    // A held-code wake lost before done, then a RECAL wake to code 9
    reset_and_release(9, phases[1]);
    @(negedge clk);
    ready = 1'b0;
    #(SETTLE);
    check({code, done, integ, fire} == {held_code, 3'b000}, "held code kept when ready falls in a wake");
    recal = 1'b1;
    reset_and_release(9, phases[3]);
    finish_calibration(9);

    // por_n clears the held code, and the next wake searches whatever RECAL says
    ready = 1'b0;
    #(SETTLE);
    por_n = 1'b0;
    held = 1'b0;
    held_code = '0;
    #(SETTLE);
    check({code, done, integ, fire} == '0, "por_n clears the held code");
    recal = 1'b0;
    reset_and_release(31, phases[0]);
    finish_calibration(31);

    $display("%0d passed, %0d failed", passed, failed);
    exit(failed == 0 ? 0 : 1);
  end

endmodule
