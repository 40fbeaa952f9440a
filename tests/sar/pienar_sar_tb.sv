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
  logic [4:0] code;
  logic       done;
  logic       integ;
  logic       fire;
  logic [7:0] packed_outputs;

  int passed = 0;
  int failed = 0;
  int target = 0;
  bit decision = 1'b0;

  realtime rise_time = -1.0;    // latest rising clk edge
  realtime fall_time = -1.0;    // latest falling clk edge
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
    .code  (code),
    .done  (done),
    .integ (integ),
    .fire  (fire)
  );

  pienar_sar_cosim wrapper (
    .inputs  ({clk, ready, cmp}),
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
    if (live()) fall_time = $realtime;
  end

  always @(posedge ready) begin
    if (live()) begin
      capture_time = -1.0;
      first_window_time = -1.0;
      integ_fall_time = -1.0;
      done_time = -1.0;
      rising_edges = 0;
      windows = 0;
    end
  end

  always @(posedge integ) begin
    if (live()) begin
      check(same_time($realtime, rise_time), "integ rises on a rising clk edge");
      check(!done, "no window opens after done");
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
      check(same_time($realtime, fall_time), "done rises on a falling clk edge");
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
    if (!ready) check({code, done, integ, fire} == '0, "all zero while ready is low");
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

  task automatic finish_calibration(input int goal);
    logic [4:0] held;

    wait_done();
    #(SETTLE);
    check(done, "done rises");
    check(code == 5'(goal), $sformatf("final code %0d", code));
    check(rising_edges == 11, $sformatf("%0d rising edges from ready to done", rising_edges));
    check(same_time(done_time - capture_time, 10.5 * PERIOD),
          $sformatf("done %0.3f ns after ready is captured", done_time - capture_time));
    check(windows == 5, $sformatf("%0d windows", windows));

    held = code;
    repeat (4) @(posedge clk);
    #(SETTLE);
    check(code == held && done && !integ && !fire, "code held after done");
  endtask

  task automatic reset_and_release(input int goal, input realtime phase);
    target = goal;
    ready = 1'b0;
    #(SETTLE);
    check({code, done, integ, fire} == '0, "asynchronous reset");
    repeat (3) @(posedge clk);
    #(phase);
    ready = 1'b1;
  endtask

  // SEQUENCE
  realtime phases[4] = '{0.25 * PERIOD, 0.75 * PERIOD, 0.02 * PERIOD, 0.98 * PERIOD};

  initial begin
    #(SETTLE);
    check({code, done, integ, fire} == '0, "all zero at time zero");

    // Ready before the first clk edge
    #(1us);
    ready = 1'b1;
    finish_calibration(target);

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
    check({code, done, integ, fire} == '0, "ready falling mid-search clears the state");
    repeat (2) @(posedge clk);
    #(phases[2]);
    ready = 1'b1;
    finish_calibration(21);

    $display("%0d passed, %0d failed", passed, failed);
    exit(failed == 0 ? 0 : 1);
  end

endmodule
