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
  localparam int RUN_LIMIT = 12000;          // rising edges of the whole run
  localparam int HOLD_EDGES = 4;
  localparam realtime FIRST_RISE = PERIOD / 4;
  localparam realtime SETTLED = 10us;        // code settled before each opening edge
  localparam int PHASES = 24;                // phases of ready in the worst-phase sweep

  // CONDITIONS
  real temp = 27.0;
  real vdd = 1.2;
  real vref = 0.5;
  real supply = 1.2;   // vdd while powered

  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic       recal = 1'b0;
  logic       ready;
  logic       por_n;
  logic       one;
  logic       zero;
  logic [4:0] code;
  logic       done;
  logic       integ;
  logic       fire;
  logic       sar_clk;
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
    .pd     (pd),
    .recal  (recal),
    .code   (code),
    .done   (done),
    .i_iout (i_iout)
  );

  assign ready = dut.ready;
  assign por_n = dut.por_n;
  assign one = dut.one;
  assign zero = dut.zero;
  assign integ = dut.integ;
  assign fire = dut.fire;
  assign v_integ = dut.v_integ;
  assign sar_clk = dut.sar.sar_clk;

  pienar_sar_cosim wrapper (
    .inputs  ({clk, ready, one, zero, por_n, recal}),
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

  // HELD CODE
  // What CODE must show outside a search, kept from the model's equations
  bit         held_valid = 1'b0;
  logic [4:0] held_expected = '0;
  bit         resuming = 1'b0;   // this wake keeps the held code

  function automatic bit reset_state();
    return {code, done, integ, fire} == {held_expected, 3'b000} && i_iout == 0.0;
  endfunction

  // Expected CODE after a search that ends on result
  function automatic logic [4:0] after_search(input int result);
    return held_valid && (result == 0 || result == 31) ? held_expected : 5'(result);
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
  realtime edge_times[$];               // every edge since ready rose
  bit      edge_rising[$];              // its polarity
  realtime wake_falls[$];               // every falling edge since ready rose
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
        edge_times.push_back($realtime);
        edge_rising.push_back(1'b1);
      end
      if (total_rises > RUN_LIMIT) begin
        $display("time-out after %0d rising clock edges", total_rises);
        exit(3);
      end
      #(high_time);
      if (hold_high && rises == hold_rise) hold_clock();

      clk = 1'b0;
      if (ready) begin
        wake_falls.push_back($realtime);
        edge_times.push_back($realtime);
        edge_rising.push_back(1'b0);
      end
      #(PERIOD - high_time);
      if (!hold_high && rises == hold_rise) hold_clock();
    end
  end

  // Time of the next clock edge, unless the clock is held
  function automatic realtime next_edge();
    return clk ? last_rise + high_time : last_rise + PERIOD;
  endfunction

  // EDGE MONITORS
  // With --x-initial-edge every edge event triggers once at time zero, whatever the
  // level, so the monitors ignore that instant.
  function automatic bit live();
    return $realtime > 0;
  endfunction

  int      integ_edge = -1;           // edges since ready as the latest window opened
  int      windows = 0;
  realtime decision_time = -1.0;      // latest rise of ONE or ZERO
  realtime code_time = -1.0;          // latest change of CODE
  realtime done_rise_time = -1.0;
  int      done_rise_edges = -1;      // edges since ready as done rose
  realtime settled_min = 1.0s;        // shortest settling of CODE before an opening edge

  always @(code) if (live()) code_time = $realtime;

  // Window k opens at edge 2 + 3k after ready, counting the capture edge as 1,
  // and fires at the next edge of its own polarity. The code must have settled
  // SETTLED before it opens.
  always @(posedge integ) begin
    if (live()) begin
      check(edge_times.size() > 0 && same_time($realtime, edge_times[$]), "integ rises on a clk edge");
      check(!done, "no window opens after done");
      check(!resuming, "no window opens on a held-code wake");
      check(edge_times.size() == 2 + 3 * windows,
            $sformatf("window %0d opens at edge %0d", windows, edge_times.size()));
      check(windows < 5 && (code & 5'((1 << (5 - windows)) - 1)) == 5'(1 << (4 - windows)),
            $sformatf("trial bit alone below the decided bits in window %0d", windows));
      check($realtime - code_time >= SETTLED,
            $sformatf("code settled %0.3f us before window %0d", ($realtime - code_time) * 1.0e-3, windows));
      if ($realtime - code_time < settled_min) settled_min = $realtime - code_time;
      integ_edge = edge_times.size();
    end
  end

  always @(posedge one or posedge zero) begin
    if (live()) begin
      check(fire && integ, "a decision only while the window fires");
      check(one !== zero, "one decision at a time");
      decision_time = $realtime;
    end
  end

  always @(negedge integ) begin
    if (live() && ready) check(same_time($realtime, decision_time), "integ falls with the decision");
  end

  always @(posedge fire) begin
    if (live()) begin
      check(edge_times.size() > 0 && same_time($realtime, edge_times[$]), "fire rises on a clk edge");
      check(integ, "integ is high as fire rises");
      check(edge_times.size() == integ_edge + 2, "fire ends the window at the next edge of its polarity");
      windows++;
    end
  end

  always @(negedge fire) begin
    if (live() && ready) check(same_time($realtime, decision_time), "fire falls with the decision");
  end

  // Windows on rising edges give done at the falling edge after the fifth
  // decision, windows on falling edges give it with that decision.
  always @(posedge done) begin
    if (live()) begin
      check(!clk, "done rises while clk is low");
      check(ready, "done rises only with ready");
      done_rise_time = $realtime;
      done_rise_edges = edge_times.size();
    end
  end

  // The gated clock ends every pulse with CLK itself, so done never cuts one short.
  always @(negedge sar_clk) begin
    if (live()) check(!clk, "the clock gate cuts no pulse");
  end

  // No change while the clock is held, but for a decision that a hold starting
  // at its firing edge leaves pending
  always @(code or done or integ or fire) begin
    if (live() && held && ready && !same_time($realtime, decision_time))
      check(1'b0, "outputs change while the clock is held");
  end

  // IOUT off before done, and the held code alone on a held-code wake
  always @(posedge clk) begin
    if (live() && ready && !done) check(i_iout == 0.0, "IOUT off during the search");
    if (live() && ready && resuming)
      check(code == held_expected && !integ && !fire && v_integ == 0.0,
            "held code on the legs and the integrator in reset during a held-code wake");
  end

  // WRAPPER
  // Sampled half a settling time after each clk edge, away from every change of ready.
  always @(clk) begin
    #(SETTLE / 2);
    check(packed_outputs == {code, done, integ, fire}, "wrapper matches the core");
    if (!ready) check(reset_state(), "held code alone while ready is low");
  end

  // CALIBRATION STEPS
  realtime ready_time;
  realtime longest_done = 0.0;  // longest ready to done of a search without a hold
  realtime grid_rise;  // a rising edge on the clock's grid before ready
  real     duty;

  task automatic set_conditions(input real new_temp, input real new_vdd, input real new_vref,
                                input real new_duty);
    temp = new_temp;
    supply = new_vdd;
    if (vdd >= V_READY) vdd = new_vdd;
    vref = new_vref;
    high_time = $rtoi(new_duty * PERIOD / 1ps) * 1ps;
    duty = high_time / PERIOD;
  endtask

  // VREF that puts the search's threshold at a given current
  function automatic real vref_for(input real current);
    return current * (PERIOD * 1.0e-9) / c_int - v_offset;
  endfunction

  function automatic real unit_here();
    return i_out(1, 1'b0, temp, supply) - i_out(0, 1'b0, temp, supply);
  endfunction

  // Checks the state that any loss of ready leaves at once.
  task automatic check_cleared(input string cause);
    #(SETTLE);
    check(!ready, $sformatf("ready low at once after %s", cause));
    check(reset_state(), $sformatf("held code alone at once after %s", cause));
    check(v_integ == 0.0, $sformatf("integrator in reset after %s", cause));
    resuming = 1'b0;
  endtask

  // PD rises and stays high for a few edges, which lets a running hold end.
  task automatic power_down();
    pd = 1'b1;
    rises = 0;
    check_cleared("PD rises");
    repeat (2) @(posedge clk);
  endtask

  // The supply collapses, which clears por_n and the held code.
  task automatic collapse();
    vdd = 0.2;
    rises = 0;
    held_valid = 1'b0;
    held_expected = '0;
    check_cleared("a supply collapse");
    check(!por_n, "por_n low after a supply collapse");
  endtask

  // Bookkeeping at the rise of ready
  task automatic start_search();
    grid_rise = last_rise;
    rises = 0;
    edge_times.delete();
    edge_rising.delete();
    wake_falls.delete();
    windows = 0;
    done_rise_time = -1.0;
    done_rise_edges = -1;
    ready_time = $realtime;
    resuming = held_valid && !recal;
    #(SETTLE);
    check(reset_state(), "held code alone after ready rises, before the capture edge");
    check(por_n, "por_n set with ready");
  endtask

  // Waits for ready, which must rise at the given time.
  task automatic wait_ready(input realtime expected);
    fork
      begin
        wait (ready === 1'b1);
      end
      begin
        #(expected - $realtime + PERIOD);
      end
    join_any
    disable fork;
    check(ready === 1'b1 && same_time($realtime, expected),
          $sformatf("ready at %0.3f ns, expected %0.3f ns", $realtime, expected));
    start_search();
  endtask

  // Releases PD, or restores the supply, so that ready rises at the given time.
  task automatic release_for(input realtime target, input bit from_supply);
    realtime delay;
    delay = (from_supply ? t_ready : t_wake) * 1.0e9 * 1ns;
    check(target - delay >= $realtime, "release scheduled in the future");
    if (target - delay > $realtime) #(target - delay - $realtime);
    if (from_supply) vdd = supply;
    else pd = 1'b0;
    wait_ready(target);
  endtask

  // Ready at a fraction of the period after a rising edge
  task automatic raise_ready(input real phase, input bit from_supply = 1'b0);
    realtime delay;
    int periods;
    delay = (from_supply ? t_ready : t_wake) * 1.0e9 * 1ns;
    @(posedge clk);
    periods = $rtoi($ceil(delay / PERIOD));
    release_for(last_rise + (periods + phase) * PERIOD, from_supply);
  endtask

  // Waits at most EDGE_LIMIT rising edges for done, whatever time they take.
  task automatic wait_done();
    while (!done && rises < EDGE_LIMIT) @(posedge clk or posedge done);
  endtask

  // Moves a fraction of the way to the next clock edge.
  task automatic into_phase(input real fraction);
    #(fraction * (next_edge() - $realtime));
  endtask

  // Expected code from the windows that the generator made: window k opens at
  // edge 2 + 3k after ready, counting the capture edge as 1, and ends two edges later.
  function automatic int windowed_search();
    int result;
    int trial;
    real window;
    result = 0;
    for (int b = 4; b >= 0; b--) begin
      window = (edge_times[3 + 3 * (4 - b)] - edge_times[1 + 3 * (4 - b)]) * 1.0e-9;
      trial = result | (1 << b);
      if (v_int(i_out(trial, 1'b0, temp, vdd), window) <= vref + v_offset) result = trial;
    end
    return result;
  endfunction

  // Nothing may change for HOLD_EDGES rising edges after done.
  task automatic check_held_after_done();
    logic [4:0] kept_code;
    real kept_current;
    kept_code = code;
    kept_current = i_iout;
    fork
      begin
        @(code or done or i_iout or integ or fire);
        check(1'b0, "outputs change after done");
      end
      repeat (HOLD_EDGES) @(posedge clk);
    join_any
    disable fork;
    #(SETTLE);
    check(code == kept_code && done && !integ && !fire && i_iout == kept_current,
          "code and IOUT held after done");
  endtask

  // Checks a calibration from ready to done and for HOLD_EDGES rising edges after it.
  // A hold after the capture edge moves done by its length, one before it
  // moves the capture edge itself, so the edge count is then the reference.
  task automatic finish(input bit with_hold, input bit hold_after_capture);
    int expected;
    logic [4:0] shown;
    realtime expected_done;
    realtime decide;
    bit rising_windows;

    wait_done();
    #(SETTLE);
    cases++;
    check(!resuming, "a search, not a held-code wake");
    check(done, $sformatf("done within %0d rising edges", EDGE_LIMIT));
    if (!done) begin
      power_down();
      return;
    end

    // Windows on rising edges end with done at edge 17, windows on falling
    // edges with the fifth decision after edge 16.
    rising_windows = edge_rising[1];
    decide = t_decide * 1.0e9 * 1ns;
    if (with_hold) begin
      expected = windowed_search();
      expected_done = rising_windows ? edge_times[16] : edge_times[15] + decide;
      if (hold_after_capture)
        check(same_time(expected_done, done_time(ready_time, grid_rise, PERIOD, duty, decide) + hold_length),
              "edge record against done_time() with the hold");
    end else begin
      expected = search(temp, vdd, vref, PERIOD * 1.0e-9);
      expected_done = done_time(ready_time, grid_rise, PERIOD, duty, decide);
      check(done_rise_time - ready_time <= worst_done_time(PERIOD, duty, decide) + TOLERANCE,
            $sformatf("done %0.3f ns after ready, beyond the worst phase", done_rise_time - ready_time));
      if (done_rise_time - ready_time > longest_done) longest_done = done_rise_time - ready_time;
    end
    shown = after_search(expected);

    check(code == shown, $sformatf("final code %0d, expected %0d (search %0d)", code, shown, expected));
    check(same_time(done_rise_time, expected_done),
          $sformatf("done at %0.3f ns, expected %0.3f ns", done_rise_time, expected_done));
    check(done_rise_edges == (rising_windows ? 17 : 16),
          $sformatf("%0d edges from ready to done, windows on %s edges", done_rise_edges,
                    rising_windows ? "rising" : "falling"));
    check(windows == 5, $sformatf("%0d windows", windows));
    check(i_iout == i_out(int'(shown), 1'b1, temp, vdd), "IOUT with the half leg after done");
    if (!with_hold && shown == 5'(expected))
      check(i_iout == i_calibrated(temp, vdd, vref, PERIOD * 1.0e-9), "IOUT equals i_calibrated()");
    if (code == 5'(expected)) codes_reached[expected] = 1'b1;
    held_valid = 1'b1;
    held_expected = shown;

    check_held_after_done();
  endtask

  // Checks a held-code wake: no window, and done at the second falling edge
  // after ready, on the edge record and, without a hold, on wake_done_time().
  task automatic finish_wake(input bit with_hold);
    wait_done();
    #(SETTLE);
    cases++;
    check(resuming, "a held-code wake, not a search");
    check(done, $sformatf("done within %0d rising edges", EDGE_LIMIT));
    if (!done) begin
      power_down();
      return;
    end

    check(wake_falls.size() >= 2 && same_time(done_rise_time, wake_falls[1]),
          $sformatf("held-code done at %0.3f ns, not at the second falling edge after ready", done_rise_time));
    if (!with_hold)
      check(same_time(done_rise_time, wake_done_time(ready_time, grid_rise, PERIOD, duty)),
            "done against wake_done_time()");
    check(done_rise_time - ready_time >= PERIOD, "held-code done at least one period after ready");
    check(windows == 0, $sformatf("%0d windows on a held-code wake", windows));
    check(code == held_expected, $sformatf("held code %0d, expected %0d", code, held_expected));
    check(i_iout == i_out(int'(held_expected), 1'b1, temp, vdd), "IOUT with the held code and half leg");
    resuming = 1'b0;

    check_held_after_done();
  endtask

  // A wake with RECAL set as given, and its check
  task automatic wake(input real phase, input bit search_again);
    recal = search_again;
    raise_ready(phase);
    if (resuming) finish_wake(1'b0);
    else finish(1'b0, 1'b0);
    power_down();
  endtask

  task automatic power_up(input real phase);
    collapse();
    pd = 1'b0;
    repeat (2) @(posedge clk);
    raise_ready(phase, 1'b1);
    finish(1'b0, 1'b0);
    power_down();
  endtask

  function automatic real random_vref();
    return vref_for(uniform(0.9 * i_out(0, 1'b0, temp, supply), 1.05 * i_out(31, 1'b0, temp, supply)));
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
    automatic int repeated_codes[5] = '{19, 0, 31, 16, 15};
    int target_code;
    logic [4:0] kept_before;
    realtime start;
    realtime pd_fall;
    realtime worst;

    set_bench_parameters();

    #(SETTLE);
    check(reset_state(), "reset state at time zero");

    // Power-up with ready before the first clock edge, RECAL ignored
    label = "ready before the first edge";
    set_conditions(27.0, 1.2, 0.5, 0.5);
    recal = 1'b0;
    wait_ready(t_ready * 1.0e9 * 1ns);
    finish(1'b0, 1'b0);
    power_down();

    // Both sides of every code's current, from a power-up or a RECAL wake
    for (target_code = 0; target_code < 32; target_code++) begin
      for (int side = 0; side < 2; side++) begin
        label = $sformatf("%s code %0d", side != 0 ? "above" : "below", target_code);
        random_conditions();
        step = unit_here();
        vref = vref_for(i_out(target_code, 1'b0, temp, supply) + (side != 0 ? 0.01 : -0.01) * step);
        if ((target_code + side) % 2 == 0) power_up(uniform(0.01, 0.99));
        else wake(uniform(0.01, 0.99), 1'b1);
      end
    end

    // Random targets, some beyond the trim range, each followed by a held-code wake
    for (int n = 0; n < 16; n++) begin
      label = $sformatf("random target %0d", n);
      random_conditions();
      vref = random_vref();
      wake(uniform(0.01, 0.99), 1'b1);
      label = $sformatf("held-code wake after random target %0d", n);
      vref = random_vref();
      wake(uniform(0.01, 0.99), 1'b0);
    end

    // PD in either phase after each rising edge of a search, then a wake
    for (int n = 0; n < 10; n++) begin
      for (int level = 0; level < 2; level++) begin
        label = $sformatf("PD in the %s phase after rising edge %0d of a search", level != 0 ? "high" : "low", n);
        random_conditions();
        vref = random_vref();
        recal = 1'b1;
        raise_ready(uniform(0.01, 0.99));
        repeat (n) @(posedge clk);
        if (level == 0 && clk) @(negedge clk);
        if (level != 0 && !clk) @(posedge clk);
        into_phase(uniform(0.05, 0.95));
        if (n < 8) check(!done, "search still running before PD");
        if (done) begin
          held_expected = after_search(search(temp, vdd, vref, PERIOD * 1.0e-9));
          held_valid = 1'b1;
        end
        power_down();
        #(uniform(0.0, 1.0) * PERIOD);
        wake(uniform(0.01, 0.99), (n + level) % 2 == 0);
      end
    end

    // PD in each phase of a held-code wake, before and after done
    for (int n = 0; n < 6; n++) begin
      label = $sformatf("PD after edge %0d of a held-code wake", n);
      random_conditions();
      recal = 1'b0;
      raise_ready(uniform(0.01, 0.99));
      check(resuming, "held-code wake");
      repeat (n) @(clk);
      into_phase(uniform(0.05, 0.95));
      power_down();
      wake(uniform(0.01, 0.99), 1'b0);
    end

    // RECAL after the capture edge changes nothing. Ready in the low phase puts a
    // rising edge between the capture edge and done.
    for (int n = 0; n < 2; n++) begin
      label = $sformatf("RECAL %s after the capture edge", n == 0 ? "set" : "cleared");
      random_conditions();
      vref = random_vref();
      recal = n != 0;
      raise_ready(0.7);
      @(posedge clk);
      #(SETTLE);
      recal = n == 0;
      if (n == 0) finish_wake(1'b0);
      else finish(1'b0, 1'b0);
      power_down();
    end

    // PD pulses shorter than one period, during a search and during a held-code wake
    for (int n = 0; n < 4; n++) begin
      label = $sformatf("PD pulse of %s, case %0d", n % 2 == 0 ? "0.3 T" : "0.05 T", n);
      random_conditions();
      vref = random_vref();
      recal = n < 2;
      raise_ready(uniform(0.01, 0.99));
      repeat (n < 2 ? 5 : 1) @(posedge clk);
      into_phase(uniform(0.05, 0.95));
      pd = 1'b1;
      check_cleared("a short PD pulse");
      #((n % 2 == 0 ? 0.3 : 0.05) * PERIOD);
      pd = 1'b0;
      pd_fall = $realtime;
      wait_ready(pd_fall + t_wake * 1.0e9 * 1ns);
      if (resuming) finish_wake(1'b0);
      else finish(1'b0, 1'b0);
      power_down();
    end

    // PD while the clock is held in a window, released after the hold
    label = "PD with the clock held";
    random_conditions();
    vref = random_vref();
    recal = 1'b1;
    raise_ready(0.5);
    hold_rise = 4;
    hold_high = 1'b1;
    hold_length = 2.0 * PERIOD;
    wait (held);
    #(0.5 * PERIOD);
    pd = 1'b1;
    check_cleared("PD with the clock held");
    wait (!held);
    power_down();
    wake(0.3, 1'b1);

    // PD pulse and the rise of ready inside one hold of the clock
    for (int level = 0; level < 2; level++) begin
      label = $sformatf("PD and ready inside a hold, clock %s", level != 0 ? "high" : "low");
      random_conditions();
      recal = level == 0;
      vref = random_vref();
      raise_ready(0.6);
      hold_rise = 3;
      hold_high = level != 0;
      hold_length = 2.5 * PERIOD;
      wait (held);
      #(0.1 * PERIOD);
      pd = 1'b1;
      check_cleared("PD with the clock held");
      #(0.2 * PERIOD);
      pd = 1'b0;
      wait_ready($realtime + t_wake * 1.0e9 * 1ns);
      check(held, "ready rises while the clock is held");
      if (resuming) finish_wake(1'b1);
      else finish(1'b1, 1'b0);
      power_down();
    end

    // RECAL wake with VREF absent or beyond the range keeps the held code
    for (int n = 0; n < 2; n++) begin
      label = $sformatf("RECAL wake with VREF %s", n == 0 ? "absent" : "above the range");
      random_conditions();
      vref = vref_for(0.98 * i_out(12, 1'b0, temp, supply));
      wake(uniform(0.01, 0.99), 1'b1);
      kept_before = held_expected;
      vref = n == 0 ? 0.0 : vref_for(1.2 * i_out(31, 1'b0, temp, supply));
      recal = 1'b1;
      raise_ready(uniform(0.01, 0.99));
      finish(1'b0, 1'b0);
      check(code == kept_before, $sformatf("held code %0d kept, shows %0d", kept_before, code));
      power_down();
      wake(uniform(0.01, 0.99), 1'b0);
      check(code == kept_before, "held code after the next held-code wake");
    end

    // Supply dip below the ready condition, por_n kept
    label = "supply dip during a search";
    random_conditions();
    vref = random_vref();
    recal = 1'b1;
    raise_ready(0.2);
    repeat (5) @(posedge clk);
    into_phase(0.5);
    vdd = 1.0;
    rises = 0;
    check_cleared("a supply dip");
    check(por_n, "por_n kept through a supply dip");
    repeat (2) @(posedge clk);
    recal = 1'b0;
    raise_ready(0.7, 1'b1);
    finish_wake(1'b0);
    power_down();

    // Supply collapse during PD: the next wake searches whatever RECAL says
    label = "supply collapse during PD";
    random_conditions();
    vref = random_vref();
    collapse();
    repeat (3) @(posedge clk);
    vdd = supply;
    repeat (3) @(posedge clk);
    check(!ready && !por_n, "ready and por_n low in PD after the collapse");
    wake(uniform(0.01, 0.99), 1'b0);

    // Power-up with PD held high
    label = "power-up with PD held high";
    random_conditions();
    vref = random_vref();
    pd = 1'b1;
    recal = 1'b0;
    collapse();
    repeat (2) @(posedge clk);
    vdd = supply;
    start = $realtime;
    while ($realtime - start < 3 * PERIOD) begin
      @(clk);
      #(SETTLE);
      check(!ready && !por_n && reset_state() && held_expected == '0, "held low by PD from power-up");
    end
    wake(uniform(0.01, 0.99), 1'b0);

    // Clock held inside each window and in each gap between windows
    // A low-phase hold after rising edge 8 would start after done, which the last case covers.
    for (int edge_count = 1; edge_count <= 8; edge_count++) begin
      for (int level = edge_count == 8 ? 1 : 0; level < 2; level++) begin
        label = $sformatf("clock held %s after rising edge %0d", level != 0 ? "high" : "low", edge_count);
        random_conditions();
        target_code = int'(uniform(4.0, 28.0));
        vref = vref_for(i_out(target_code, 1'b0, temp, supply) + 0.5 * unit_here());
        hold_rise = edge_count;
        hold_high = level != 0;
        hold_length = hold_lengths[(edge_count + level) % 4];
        recal = 1'b1;
        raise_ready(uniform(0.01, 0.99));
        finish(1'b1, 1'b1);
        if (windowed_search() != search(temp, vdd, vref, PERIOD * 1.0e-9)) moved_codes++;
        power_down();
      end
    end
    check(moved_codes > 0, "a held clock moves at least one final code");

    // Held-code wake with the clock held after each edge before done
    for (int edge_count = 0; edge_count < 2; edge_count++) begin
      for (int level = 0; level < 2; level++) begin
        label = $sformatf("held-code wake, clock held %s after rising edge %0d", level != 0 ? "high" : "low",
                          edge_count + 1);
        random_conditions();
        recal = 1'b0;
        hold_rise = edge_count + 1;
        hold_high = level != 0;
        hold_length = hold_lengths[(edge_count + level) % 4];
        raise_ready(uniform(0.01, 0.99));
        finish_wake(1'b1);
        power_down();
      end
    end

    // Clock held as ready rises
    // PD falls before the hold, so that ready rises 0.6 T into it.
    for (int level = 0; level < 2; level++) begin
      for (int search_again = 0; search_again < 2; search_again++) begin
        label = $sformatf("ready rises with the clock held %s, RECAL %0d", level != 0 ? "high" : "low",
                          search_again);
        random_conditions();
        vref = random_vref();
        recal = search_again != 0;
        hold_length = 1.3 * PERIOD;
        hold_high = level != 0;
        @(posedge clk);
        start = last_rise + PERIOD + (level != 0 ? high_time : PERIOD) + 0.6 * PERIOD;
        fork
          release_for(start, 1'b0);
          begin
            @(posedge clk);
            hold_rise = 0;
          end
        join
        check(held, "ready rises while the clock is held");
        if (resuming) finish_wake(1'b1);
        else finish(1'b1, 1'b0);
        power_down();
      end
    end

    // Clock held after done
    label = "clock held after done";
    random_conditions();
    vref = random_vref();
    hold_rise = 10;
    hold_high = 1'b0;
    hold_length = 3.0 * PERIOD;
    recal = 1'b1;
    raise_ready(0.4);
    finish(1'b0, 1'b0);
    wait (!held);
    #(SETTLE);
    check(done && !integ && !fire, "still done after the held clock");
    power_down();

    // PD while a decision is pending: no decision may follow
    for (int n = 0; n < 2; n++) begin
      label = $sformatf("PD with decision %0d pending", 2 * n + 1);
      random_conditions();
      vref = random_vref();
      t_decide = 300.0e-9;
      recal = 1'b1;
      raise_ready(uniform(0.01, 0.99));
      repeat (2 * n + 1) @(posedge fire);
      #(0.5 * t_decide * 1.0e9 * 1ns);
      pd = 1'b1;
      check_cleared("PD with a decision pending");
      #(t_decide * 1.0e9 * 1ns);
      check(!one && !zero, "no decision after PD");
      power_down();
      wake(uniform(0.01, 0.99), 1'b1);
      t_decide = 50.0e-9;
    end

    // REPEATED DECISIONS AT FAST SETTINGS
    // Code 19 repeats its third decision, 0 and 31 repeat every one, 16 and 15
    // repeat the last four. Each at both ends of the duty cycle and of the
    // comparator's delay.
    set_fast_parameters();
    foreach (repeated_codes[n]) begin
      for (int variant = 0; variant < 4; variant++) begin
        label = $sformatf("fast settings, code %0d, D %0.1f, decision in %0.0f ns", repeated_codes[n],
                          variant % 2 == 0 ? 0.4 : 0.6, variant < 2 ? 5.0 : 300.0);
        set_conditions(uniform(0.0, 70.0), uniform(1.08, 1.32), 0.5, variant % 2 == 0 ? 0.4 : 0.6);
        t_decide = variant < 2 ? 5.0e-9 : 300.0e-9;
        step = unit_here();
        vref = vref_for(i_out(repeated_codes[n], 1'b0, temp, supply) + 0.5 * step);
        if (variant % 2 == 0) power_up(uniform(0.01, 0.99));
        else wake(uniform(0.01, 0.99), 1'b1);
        check(held_expected == 5'(after_search(repeated_codes[n])),
              $sformatf("code %0d after repeated decisions", held_expected));
      end
    end
    set_bench_parameters();

    // WORST CLOCK PHASE
    // ready swept over one period at both ends of the duty cycle, with the
    // slowest decision. The longest time must reach within 0.01 T of
    // worst_done_time() and never exceed it.
    for (int duty_end = 0; duty_end < 2; duty_end++) begin
      longest_done = 0.0;
      for (int n = 0; n < PHASES; n++) begin
        label = $sformatf("worst phase, D %0.1f, ready at %0.3f T", duty_end == 0 ? 0.4 : 0.6,
                          (n + 0.1) / PHASES);
        set_conditions(27.0, 1.2, 0.5, duty_end == 0 ? 0.4 : 0.6);
        t_decide = 300.0e-9;
        vref = random_vref();
        wake((n + 0.1) / PHASES, 1'b1);
      end
      label = $sformatf("worst phase, D %0.1f", duty_end == 0 ? 0.4 : 0.6);
      worst = worst_done_time(PERIOD, duty, t_decide * 1.0e9 * 1ns);
      check(longest_done >= worst - 0.01 * PERIOD,
            $sformatf("longest ready to done %0.3f us, worst_done_time() %0.3f us", longest_done * 1.0e-3,
                      worst * 1.0e-3));
      $display("D %0.1f: longest ready to done %0.3f us of %0.3f us", duty, longest_done * 1.0e-3, worst * 1.0e-3);
    end
    t_decide = 50.0e-9;

    label = "coverage";
    check(codes_reached == '1, $sformatf("final codes reached %b", codes_reached));

    $display("shortest settling of CODE before an opening edge %0.3f us", settled_min * 1.0e-3);
    $display("%0d checks, %0d held-clock cases ended on another code than search()", checks, moved_codes);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    exit(0);
  end

endmodule
