`timescale 1ns / 1ps

module pienar_sar_tb;

  // libc exit ends the run with a status and no simulator messages after the result line
  import "DPI-C" function void exit(input int status);

  localparam realtime PERIOD = 30517.578ns;  // 32.768 kHz
  localparam realtime HALF = PERIOD / 2;
  localparam realtime SETTLE = 1ns;
  localparam int TIMEOUT_PERIODS = 20;

  logic       clk = 1'b0;
  logic       ready = 1'b0;
  logic       cmp = 1'b1;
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
  bit decision = 1'b0;
  bit held = 1'b0;              // a code is held
  logic [4:0] held_code = '0;   // the code that CODE shows outside a search
  bit resuming = 1'b0;          // this wake keeps the held code

  realtime rise_time = -1.0;    // latest rising clk edge
  realtime fall_time = -1.0;    // latest falling clk edge
  realtime ready_time = -1.0;
  int falls_since_ready = 0;
  int done_fall = -1;           // falling edges from ready to done
  realtime capture_time = -1.0; // first rising edge with ready high
  realtime first_window_time = -1.0;
  realtime window_time = -1.0;
  realtime fire_time = -1.0;
  realtime integ_fall_time = -1.0;
  realtime done_time = -1.0;
  int rising_edges = 0;
  int windows = 0;

  // DEVICES UNDER TEST
  pienar_sar dut (
    .clk   (clk),
    .ready (ready),
    .cmp   (cmp),
    .por_n (por_n),
    .recal (recal),
    .code  (code),
    .done  (done),
    .integ (integ),
    .fire  (fire)
  );

  pienar_sar_cosim wrapper (
    .inputs  ({clk, ready, cmp, por_n, recal}),
    .outputs (packed_outputs)
  );

  // CHECKS
  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.3f ns, target %0d: %s (code %b done %b integ %b fire %b)",
               $realtime, target, message, code, done, integ, fire);
    end
  endtask

  function automatic bit same_time(input realtime first, input realtime second);
    return first - second < 0.001 && second - first < 0.001;
  endfunction

  // CLOCK
  always #(HALF) clk = ~clk;

  // COMPARATOR
  // The decision is valid only while fire is high. Outside that the wrong answer is
  // driven, so a SAR that samples cmp at any other time ends on a wrong code.
  always @(posedge fire) begin
    if (live()) begin
      decision = int'(code) > target;
      #(SETTLE) cmp = decision;
    end
  end

  always @(negedge fire) begin
    if (live()) #(SETTLE) cmp = !decision;
  end

  // EDGE MONITORS
  // With --x-initial-edge every edge event triggers once at time zero, whatever the
  // level, so the monitors ignore that instant.
  function automatic bit live();
    return $realtime > 0;
  endfunction

  always @(posedge clk) begin
    if (live()) begin
      rise_time = $realtime;
      if (ready && !done) begin
        rising_edges++;
        if (capture_time < 0) capture_time = $realtime;
      end
    end
  end

  always @(negedge clk) begin
    if (live()) begin
      fall_time = $realtime;
      if (ready) falls_since_ready++;
    end
  end

  always @(posedge ready) begin
    if (live()) begin
      capture_time = -1.0;
      first_window_time = -1.0;
      integ_fall_time = -1.0;
      done_time = -1.0;
      ready_time = $realtime;
      falls_since_ready = 0;
      done_fall = -1;
      rising_edges = 0;
      windows = 0;
    end
  end

  always @(posedge integ) begin
    if (live()) begin
      check(same_time($realtime, rise_time), "integ rises on a rising clk edge");
      check(!done, "no window opens after done");
      check(!resuming, "no window opens on a held-code wake");
      if (first_window_time < 0) begin
        first_window_time = $realtime;
        check(same_time($realtime - capture_time, PERIOD),
              "first window opens one period after ready is captured");
      end else begin
        check(same_time($realtime - integ_fall_time, HALF),
              "integrator reset lasts one low phase");
      end
      window_time = $realtime;
    end
  end

  always @(negedge integ) begin
    if (live() && ready) begin
      check(same_time($realtime, fall_time), "integ falls on a falling clk edge");
      check(!same_time($realtime, fire_time), "integ does not fall as fire rises");
      check(same_time($realtime - fire_time, HALF), "integ falls with the decision");
      integ_fall_time = $realtime;
    end
  end

  always @(posedge fire) begin
    if (live()) begin
      check(same_time($realtime, rise_time), "fire rises on a rising clk edge");
      check(integ, "integ is high as fire rises");
      check(same_time($realtime - window_time, PERIOD), "window lasts one period");
      fire_time = $realtime;
      windows++;
    end
  end

  always @(negedge fire) begin
    if (live() && ready) check(same_time($realtime, fall_time), "fire falls on a falling clk edge");
  end

  always @(posedge done) begin
    if (live()) begin
      done_time = $realtime;
      done_fall = falls_since_ready;
      check(same_time($realtime, fall_time), "done rises on a falling clk edge");
      if (resuming)
        check(done_fall == 2 && $realtime - ready_time >= PERIOD && $realtime - ready_time <= 2 * PERIOD,
              $sformatf("held-code done at falling edge %0d after ready", done_fall));
      else
        check(same_time($realtime - first_window_time, 9.5 * PERIOD),
              "fifth decision 9.5 periods after the first window opens");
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
    if (ready && !done && !integ && !fire && (!dut.started || resuming))
      check(code == held_code, "held code before the search starts");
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
    check(dut.guess == 5'(goal), $sformatf("search ends on %0d", dut.guess));
    check(code == held_code, $sformatf("final code %0d, held %0d", code, held_code));
    check(rising_edges == 11, $sformatf("%0d rising edges from ready to done", rising_edges));
    check(same_time(done_time - capture_time, 10.5 * PERIOD),
          $sformatf("done %0.3f ns after ready is captured", done_time - capture_time));
    check(windows == 5, $sformatf("%0d windows", windows));

    kept = code;
    repeat (4) @(posedge clk);
    #(SETTLE);
    check(code == kept && done && !integ && !fire, "code held after done");
  endtask

  // Held-code wake: no window, done at the second falling edge after ready
  task automatic finish_wake();
    wait_done();
    #(SETTLE);
    check(done, "done rises on a held-code wake");
    check(code == held_code, $sformatf("held code %0d after the wake", code));
    check(rising_edges <= 2, $sformatf("%0d rising edges from ready to done", rising_edges));
    check(windows == 0, $sformatf("%0d windows on a held-code wake", windows));
    repeat (4) @(posedge clk);
    #(SETTLE);
    check(code == held_code && done && !integ && !fire, "code held after the wake");
    resuming = 1'b0;
  endtask

  task automatic reset_and_release(input int goal, input realtime phase);
    target = goal;
    ready = 1'b0;
    #(SETTLE);
    check({code, done, integ, fire} == {held_code, 3'b000}, "asynchronous reset");
    repeat (3) @(posedge clk);
    #(phase);
    resuming = held && !recal;
    ready = 1'b1;
    por_n = 1'b1;
  endtask

  // SEQUENCE
  realtime phases[4] = '{0.25 * PERIOD, 0.75 * PERIOD, 0.02 * PERIOD, 0.98 * PERIOD};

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

    // Every target from each phase of ready
    for (int goal = 0; goal < 32; goal++) begin
      reset_and_release(goal, phases[goal % 4]);
      finish_calibration(goal);
    end

    // Ready lost during a search
    reset_and_release(21, phases[0]);
    repeat (4) @(posedge clk);
    #(phases[1]);
    check(integ || fire || code != '0, "search running before ready falls");
    ready = 1'b0;
    #(SETTLE);
    check({code, done, integ, fire} == {held_code, 3'b000}, "ready falling mid-search clears the state");
    repeat (2) @(posedge clk);
    #(phases[2]);
    ready = 1'b1;
    finish_calibration(21);

    // Held-code wakes from each phase of ready
    recal = 1'b0;
    for (int n = 0; n < 4; n++) begin
      reset_and_release(n == 0 ? 3 : 28, phases[n]);
      finish_wake();
    end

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
