`timescale 1ns / 1ps

module pienar_logic_tb;

  import pienar_model_pkg::*;

  `include "bench_parameters.svh"

  // libc exit ends the run with a status and no simulator messages after the figures
  import "DPI-C" function void exit(input int status);

  localparam realtime PERIOD = 30517.578ns;  // 32.768 kHz
  localparam realtime SETTLE = 1ns;
  localparam realtime TOLERANCE = 0.002ns;
  localparam int EDGE_LIMIT = 24;            // rising edges a calibration may take
  localparam int RUN_LIMIT = 6000;           // rising edges of the whole run
  localparam int HOLD_EDGES = 4;
  localparam realtime FIRST_RISE = PERIOD / 4;

  // CONDITIONS
  real temp = 27.0;
  real vdd = 1.2;
  real vref = 0.5;

  logic       clk = 1'b0;
  logic       ready = 1'b0;
  logic       cmp;
  logic [4:0] code;
  logic       done;
  logic       integ;
  logic       fire;
  logic [7:0] packed_outputs;
  real        v_integ;
  real        i_iout;

  // DEVICES UNDER TEST
  // The model's own top; the bench reads its inner nets.
  pienar_model dut (
    .temp   (temp),
    .vdd    (vdd),
    .vref   (vref),
    .clk    (clk),
    .ready  (ready),
    .code   (code),
    .done   (done),
    .i_iout (i_iout)
  );

  assign cmp = dut.cmp;
  assign integ = dut.integ;
  assign fire = dut.fire;
  assign v_integ = dut.v_integ;

  pienar_sar_cosim wrapper (
    .inputs  ({clk, ready, cmp}),
    .outputs (packed_outputs)
  );

  // CHECKS
  int checks = 0;
  int failures = 0;
  int cases = 0;
  string label = "start";
  bit [31:0] codes_reached = '0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f ns, %s: %s (code %b done %b integ %b fire %b)",
               $realtime, label, message, code, done, integ, fire);
    end
  endtask

  function automatic bit same_time(input realtime first, input realtime second);
    return first - second < TOLERANCE && second - first < TOLERANCE;
  endfunction

  function automatic bit reset_state();
    return {code, done, integ, fire} == '0 && i_iout == 0.0;
  endfunction

  // FIXED-SEED RANDOM
  bit [31:0] random_state = 32'h2f6e_2b1d;

  function automatic real uniform(input real low, input real high);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return low + (high - low) * (real'(random_state) / 4294967296.0);
  endfunction

  // CLOCK
  // The generator keeps its own record of the edges, which the expected code and
  // done time are taken from. A hold keeps the level after rising edge hold_rise,
  // in the high phase or in the low phase that follows it.
  realtime high_time = PERIOD / 2;
  int      rises = 0;                   // rising edges since ready rose
  int      total_rises = 0;
  realtime rise_times[$];               // since ready rose
  realtime fall_times[$];               // falling edge after each of them
  realtime last_rise = FIRST_RISE - PERIOD;
  int      hold_rise = -1;
  bit      hold_high = 1'b1;
  realtime hold_length = 0.0;
  bit      held = 1'b0;

  task automatic hold_clock();
    hold_rise = -1;
    held = 1'b1;
    #(hold_length);
    held = 1'b0;
  endtask

  initial begin
    #(FIRST_RISE);
    forever begin
      clk = 1'b1;
      last_rise = $realtime;
      total_rises++;
      if (ready) begin
        rises++;
        rise_times.push_back($realtime);
      end
      if (total_rises > RUN_LIMIT) begin
        $display("time-out after %0d rising clock edges", total_rises);
        exit(3);
      end
      #(high_time);
      if (hold_high && rises == hold_rise) hold_clock();

      clk = 1'b0;
      if (ready && rises > 0) fall_times.push_back($realtime);
      #(PERIOD - high_time);
      if (!hold_high && rises == hold_rise) hold_clock();
    end
  end

  // EDGE MONITORS
  // With --x-initial-edge every edge event triggers once at time zero, whatever the
  // level, so the monitors ignore that instant.
  function automatic bit live();
    return $realtime > 0;
  endfunction

  int      integ_rise_count = -1;
  int      windows = 0;
  realtime fire_rise_time = -1.0;
  realtime done_rise_time = -1.0;
  int      done_rise_count = -1;

  always @(posedge integ) begin
    if (live()) begin
      check(same_time($realtime, last_rise) && clk, "integ rises on a rising clk edge");
      check(!done, "no window opens after done");
      check(rises == 2 + 2 * windows, $sformatf("window %0d opens at rising edge %0d", windows, rises));
      check(windows < 5 && (code & 5'((1 << (5 - windows)) - 1)) == 5'(1 << (4 - windows)),
            $sformatf("trial bit alone below the decided bits in window %0d", windows));
      integ_rise_count = rises;
    end
  end

  always @(negedge integ) begin
    if (live() && ready) begin
      check(!clk && !held, "integ falls on a falling clk edge");
      check(!same_time($realtime, fire_rise_time), "integ does not fall as fire rises");
    end
  end

  always @(posedge fire) begin
    if (live()) begin
      check(same_time($realtime, last_rise) && clk, "fire rises on a rising clk edge");
      check(integ, "integ is high as fire rises");
      check(rises == integ_rise_count + 1, "fire ends the window at the next rising edge");
      fire_rise_time = $realtime;
      windows++;
    end
  end

  always @(negedge fire) begin
    if (live() && ready) check(!clk && !held, "fire falls on a falling clk edge");
  end

  always @(posedge done) begin
    if (live()) begin
      check(!clk && !held, "done rises on a falling clk edge");
      done_rise_time = $realtime;
      done_rise_count = rises;
    end
  end

  // No change while the clock is held
  always @(code or done or integ or fire) begin
    if (live() && held && ready) check(1'b0, "outputs change while the clock is held");
  end

  // IOUT off before done
  always @(posedge clk) begin
    if (live() && ready && !done) check(i_iout == 0.0, "IOUT off during the search");
  end

  // WRAPPER
  // Sampled half a settling time after each clk edge, away from every change of ready.
  always @(clk) begin
    #(SETTLE / 2);
    check(packed_outputs == {code, done, integ, fire}, "wrapper matches the core");
    if (!ready) check(reset_state(), "reset state while ready is low");
  end

  // CALIBRATION STEPS
  realtime ready_time;
  realtime grid_rise;  // a rising edge on the clock's grid before ready
  real     duty;

  task automatic set_conditions(input real new_temp, input real new_vdd, input real new_vref,
                                input real new_duty);
    temp = new_temp;
    vdd = new_vdd;
    vref = new_vref;
    high_time = $rtoi(new_duty * PERIOD / 1ps) * 1ps;
    duty = high_time / PERIOD;
  endtask

  // VREF that puts the search's threshold at a given current
  function automatic real vref_for(input real current);
    return current * (PERIOD * 1.0e-9) / c_int - v_offset;
  endfunction

  function automatic real unit_here();
    return i_out(1, 1'b0, temp, vdd) - i_out(0, 1'b0, temp, vdd);
  endfunction

  // Ready goes low and stays low for a few edges, which lets a running hold end.
  task automatic drop_ready();
    ready = 1'b0;
    rises = 0;
    #(SETTLE);
    check(reset_state(), "reset state at once after ready falls");
    check(v_integ == 0.0, "integrator in reset after ready falls");
    repeat (2) @(posedge clk);
  endtask

  // Ready at a fraction of the period after a rising edge
  task automatic raise_ready(input real phase);
    @(posedge clk);
    #(phase * PERIOD);
    start_search();
  endtask

  task automatic start_search();
    grid_rise = last_rise;
    rises = 0;
    rise_times.delete();
    fall_times.delete();
    windows = 0;
    done_rise_time = -1.0;
    done_rise_count = -1;
    ready = 1'b1;
    ready_time = $realtime;
    #(SETTLE);
    check(reset_state(), "reset state after ready rises, before the capture edge");
  endtask

  // Waits at most EDGE_LIMIT rising edges for done, whatever time they take.
  task automatic wait_done();
    while (!done && rises < EDGE_LIMIT) @(posedge clk or posedge done);
  endtask

  // Expected code from the windows that the generator made: window k opens at
  // rising edge 2 + 2k after ready, counting the capture edge as 1.
  function automatic int windowed_search();
    int result;
    int trial;
    real window;
    result = 0;
    for (int b = 4; b >= 0; b--) begin
      window = (rise_times[2 + 2 * (4 - b)] - rise_times[1 + 2 * (4 - b)]) * 1.0e-9;
      trial = result | (1 << b);
      if (v_int(i_out(trial, 1'b0, temp, vdd), window) <= vref + v_offset) result = trial;
    end
    return result;
  endfunction

  // Checks a calibration from ready to done and for HOLD_EDGES rising edges after it.
  // A hold after the capture edge moves done by its length, one before it
  // moves the capture edge itself, so the edge count is then the reference.
  task automatic finish(input bit with_hold, input bit hold_after_capture);
    int expected;
    realtime expected_done;
    logic [4:0] held_code;
    real held_current;

    wait_done();
    #(SETTLE);
    cases++;
    check(done, $sformatf("done within %0d rising edges", EDGE_LIMIT));
    if (!done) begin
      drop_ready();
      return;
    end

    if (with_hold) begin
      expected = windowed_search();
      expected_done = fall_times[10];
      if (hold_after_capture)
        check(same_time(expected_done, done_time(ready_time, grid_rise, PERIOD, duty) + hold_length),
              "edge record against done_time() with the hold");
    end else begin
      expected = search(temp, vdd, vref, PERIOD * 1.0e-9);
      expected_done = done_time(ready_time, grid_rise, PERIOD, duty);
      check(done_rise_time - ready_time <= (11.0 + duty) * PERIOD + TOLERANCE,
            $sformatf("done %0.3f ns after ready, beyond (11 + D)T", done_rise_time - ready_time));
    end

    check(code == 5'(expected), $sformatf("final code %0d, expected %0d", code, expected));
    check(same_time(done_rise_time, expected_done),
          $sformatf("done at %0.3f ns, expected %0.3f ns", done_rise_time, expected_done));
    check(done_rise_count == 11, $sformatf("%0d rising edges from ready to done", done_rise_count));
    check(windows == 5, $sformatf("%0d windows", windows));
    check(i_iout == i_out(expected, 1'b1, temp, vdd), "IOUT with the half leg after done");
    if (!with_hold)
      check(i_iout == i_calibrated(temp, vdd, vref, PERIOD * 1.0e-9), "IOUT equals i_calibrated()");
    if (code == 5'(expected)) codes_reached[expected] = 1'b1;

    held_code = code;
    held_current = i_iout;
    fork
      begin
        @(code or done or i_iout or integ or fire);
        check(1'b0, "outputs change after done");
      end
      repeat (HOLD_EDGES) @(posedge clk);
    join_any
    disable fork;
    #(SETTLE);
    check(code == held_code && done && !integ && !fire && i_iout == held_current,
          "code and IOUT held after done");
  endtask

  task automatic calibrate(input real phase);
    raise_ready(phase);
    finish(1'b0, 1'b0);
    drop_ready();
  endtask

  function automatic real random_vref();
    return vref_for(uniform(0.9 * i_out(0, 1'b0, temp, vdd), 1.05 * i_out(31, 1'b0, temp, vdd)));
  endfunction

  task automatic random_conditions();
    set_conditions(uniform(0.0, 70.0), uniform(1.08, 1.32), 0.5, uniform(0.4, 0.6));
  endtask

  // SEQUENCE
  initial begin
    automatic realtime hold_lengths[4] = '{0.4 * PERIOD, 1.0 * PERIOD, 2.7 * PERIOD, 0.15 * PERIOD};
    real step;
    int abort_edges;
    automatic int moved_codes = 0;
    int target_code;

    set_bench_parameters();

    #(SETTLE);
    check(reset_state(), "reset state at time zero");

    // Ready before the first clock edge
    label = "ready before the first edge";
    set_conditions(27.0, 1.2, 0.5, 0.5);
    #(PERIOD / 8);
    start_search();
    finish(1'b0, 1'b0);
    drop_ready();

    // Both sides of every code's current
    for (target_code = 0; target_code < 32; target_code++) begin
      for (int side = 0; side < 2; side++) begin
        label = $sformatf("%s code %0d", side != 0 ? "above" : "below", target_code);
        random_conditions();
        step = unit_here();
        vref = vref_for(i_out(target_code, 1'b0, temp, vdd) + (side != 0 ? 0.01 : -0.01) * step);
        calibrate(uniform(0.01, 0.99));
      end
    end

    // Random targets, some beyond the trim range
    for (int n = 0; n < 16; n++) begin
      label = $sformatf("random target %0d", n);
      random_conditions();
      vref = random_vref();
      calibrate(uniform(0.01, 0.99));
    end

    // Ready falls during a search, then rises again
    for (int n = 0; n < 12; n++) begin
      label = $sformatf("ready falls, case %0d", n);
      random_conditions();
      vref = random_vref();
      raise_ready(uniform(0.01, 0.99));
      abort_edges = n < 11 ? n + 1 : 14;
      repeat (abort_edges) @(posedge clk);
      #(uniform(0.01, 0.99) * PERIOD);
      if (n < 10) check(!done, "search still running before ready falls");
      drop_ready();
      #(uniform(0.0, 1.0) * PERIOD);
      raise_ready(uniform(0.01, 0.99));
      finish(1'b0, 1'b0);
      drop_ready();
    end

    // Ready falls while the clock is held in a window
    label = "ready falls with the clock held";
    random_conditions();
    vref = random_vref();
    raise_ready(0.5);
    hold_rise = 4;
    hold_high = 1'b1;
    hold_length = 2.0 * PERIOD;
    wait (held);
    #(0.5 * PERIOD);
    drop_ready();
    wait (!held);
    raise_ready(0.3);
    finish(1'b0, 1'b0);
    drop_ready();

    // Clock held inside each window and in each gap between windows
    // A low-phase hold after edge 11 would start after done, which the last case covers.
    for (int edge_count = 2; edge_count <= 11; edge_count++) begin
      for (int level = edge_count == 11 ? 1 : 0; level < 2; level++) begin
        label = $sformatf("clock held %s after rising edge %0d", level != 0 ? "high" : "low", edge_count);
        random_conditions();
        target_code = int'(uniform(4.0, 28.0));
        if (edge_count % 2 == 0) target_code |= 1 << (5 - edge_count / 2);
        vref = vref_for(i_out(target_code, 1'b0, temp, vdd) + 0.5 * unit_here());
        hold_rise = edge_count;
        hold_high = level != 0;
        hold_length = hold_lengths[(edge_count + level) % 4];
        raise_ready(uniform(0.01, 0.99));
        finish(1'b1, 1'b1);
        if (windowed_search() != search(temp, vdd, vref, PERIOD * 1.0e-9)) moved_codes++;
        drop_ready();
      end
    end
    check(moved_codes > 0, "a held clock moves at least one final code");

    // Clock held as ready rises
    for (int level = 0; level < 2; level++) begin
      label = $sformatf("ready rises with the clock held %s", level != 0 ? "high" : "low");
      random_conditions();
      vref = random_vref();
      @(posedge clk);
      hold_rise = 0;
      hold_high = level != 0;
      hold_length = 1.3 * PERIOD;
      wait (held);
      #(0.6 * PERIOD);
      start_search();
      finish(1'b1, 1'b0);
      drop_ready();
    end

    // Clock held after done
    label = "clock held after done";
    random_conditions();
    vref = random_vref();
    hold_rise = 12;
    hold_high = 1'b0;
    hold_length = 3.0 * PERIOD;
    raise_ready(0.4);
    finish(1'b0, 1'b0);
    wait (!held);
    #(SETTLE);
    check(done && !integ && !fire, "still done after the held clock");
    drop_ready();

    label = "coverage";
    check(codes_reached == '1, $sformatf("final codes reached %b", codes_reached));

    $display("%0d checks, %0d held-clock cases ended on another code than search()", checks, moved_codes);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    exit(0);
  end

endmodule
