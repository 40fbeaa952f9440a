// Real-number model of PIENAR: I_OUT against temperature, supply and code, and its calibration.

package pienar_model_pkg;

  // PARAMETERS
  // Currents are at the reference point (t_ref, v_ref_supply). The slopes are
  // relative, because every leg is a copy of the same mirror. A bench sets
  // them once, from plusargs, before time moves.
  real i_base;       // A, base leg
  real i_unit;       // A, one code step
  real i_half;       // A, half leg, on with done
  real tc1;          // 1/K
  real tc2;          // 1/K^2
  real line;         // 1/V
  real t_ref;        // C
  real v_ref_supply; // V
  real c_int;        // F, integrator with its parasitics
  real v_offset;     // V, comparator trip above VREF
  real t_ready;      // s, supply up to ready at power-up
  real t_wake;       // s, PD fall to ready
  real t_decide;     // s, FIRE rising to ONE or ZERO

  // COMPARATOR DELAYS
  // ONE and ZERO fall T_PRECHARGE after FIRE does.
  localparam real T_DECIDE = 100.0e-9;
  localparam real T_PRECHARGE = 2.0e-9;

  // Every parameter but t_decide must be given; returns the count missing.
  // t_decide defaults to a value of the order of the comparator's at typ.
  function automatic int read_params();
    int missing;
    missing = 0;
    if (!$value$plusargs("t_decide=%g", t_decide)) t_decide = T_DECIDE;
    if (!$value$plusargs("i_base=%g", i_base)) missing++;
    if (!$value$plusargs("i_unit=%g", i_unit)) missing++;
    if (!$value$plusargs("i_half=%g", i_half)) missing++;
    if (!$value$plusargs("tc1=%g", tc1)) missing++;
    if (!$value$plusargs("tc2=%g", tc2)) missing++;
    if (!$value$plusargs("line=%g", line)) missing++;
    if (!$value$plusargs("t_ref=%g", t_ref)) missing++;
    if (!$value$plusargs("v_ref_supply=%g", v_ref_supply)) missing++;
    if (!$value$plusargs("c_int=%g", c_int)) missing++;
    if (!$value$plusargs("v_offset=%g", v_offset)) missing++;
    if (!$value$plusargs("t_ready=%g", t_ready)) missing++;
    if (!$value$plusargs("t_wake=%g", t_wake)) missing++;
    return missing;
  endfunction

  // START-UP LEVELS
  // ready needs VDD above V_READY, the start-up block's supply condition at its
  // highest (slow, 4 sigma). Below V_COLLAPSE the model takes the supply as lost
  // and clears por_n. The latch's own level belongs to the start-up block.
  localparam real V_READY = 1.03;
  localparam real V_COLLAPSE = 0.5;

  // OUTPUT CURRENT
  // I = (I_base + code*I_unit + half*I_half) * (1 + tc1*dT + tc2*dT^2) * (1 + line*dV)
  function automatic real i_out(int code, bit half, real temp, real vdd);
    real legs;
    real dt;
    legs = i_base + code * i_unit + (half ? i_half : 0.0);
    dt = temp - t_ref;
    return legs * (1.0 + tc1 * dt + tc2 * dt * dt) * (1.0 + line * (vdd - v_ref_supply));
  endfunction

  // INTEGRATOR
  // V = I*T/C at the end of a window of length T
  function automatic real v_int(real current, real window);
    return current * window / c_int;
  endfunction

  // TARGET
  // The current that reaches VREF in one window: I = C*V/T
  function automatic real target(real vref, real period);
    return c_int * (vref + v_offset) / period;
  endfunction

  // SEARCH
  // A bit is kept when V_INT stays below VREF, so the result is the largest
  // code with I(code) below the target (for a monotonic I(code)).
  function automatic int search(real temp, real vdd, real vref, real period);
    int code;
    int trial;
    code = 0;
    for (int b = 4; b >= 0; b--) begin
      trial = code | (1 << b);
      if (v_int(i_out(trial, 1'b0, temp, vdd), period) <= vref + v_offset) code = trial;
    end
    return code;
  endfunction

  // CALIBRATED CURRENT
  function automatic real i_calibrated(real temp, real vdd, real vref, real period);
    return i_out(search(temp, vdd, vref, period), 1'b1, temp, vdd);
  endfunction

  // TIMING
  // ready is captured at the first edge after it, of either polarity, and the
  // first window opens at the next edge. Five windows of one period and four
  // gaps of a half period each, D*T and (1 - D)*T in turn, end 7*T later on an
  // edge of the first window's polarity. Windows on rising edges give done at
  // the falling edge after the last one, windows on falling edges give done
  // with the fifth decision, decide after that edge.
  function automatic real done_time(real t_ready, real t_first_rise, real period, real duty, real decide);
    real t_rise;
    real t_fall;
    real t_open;
    t_rise = t_first_rise;
    while (t_rise <= t_ready) t_rise += period;
    t_fall = t_first_rise + duty * period;
    while (t_fall - period > t_ready) t_fall -= period;
    while (t_fall <= t_ready) t_fall += period;
    if (t_fall < t_rise) begin
      t_open = t_rise;
      return t_open + 7.0 * period + duty * period;
    end
    t_open = t_fall;
    return t_open + 7.0 * period + decide;
  endfunction

  // Longest time from ready to done over the clock's phase: (8 + D)*T, or
  // 8*T + decide if the decision were the slower
  function automatic real worst_done_time(real period, real duty, real decide);
    return 8.0 * period + (duty * period > decide ? duty * period : decide);
  endfunction

  // HELD-CODE WAKE
  // done at the second falling edge after ready
  function automatic real wake_done_time(real t_ready_rise, real t_first_rise, real period, real duty);
    real t_fall;
    t_fall = t_first_rise + duty * period;
    while (t_fall <= t_ready_rise) t_fall += period;
    return t_fall + period;
  endfunction

endpackage

// START-UP
// ready and por_n of the start-up block as timing alone. PD pulls ready low at
// once. ready rises t_ready after the supply meets V_READY, or t_wake after PD
// falls on a steady supply, and sets por_n. Only a collapse clears por_n.
module pienar_model_startup
  import pienar_model_pkg::*;
(
  input  real  vdd,    // V
  input  logic pd,
  output logic ready,
  output logic por_n
);

  timeunit 1ns;
  timeprecision 1ps;

  logic allowed = 1'b0;  // PD low and the supply condition met
  bit   from_pd = 1'b0;  // the last release of allowed was PD falling
  logic pd_before = 1'b0;

  function automatic void update();
    logic now_allowed;
    if (vdd < V_COLLAPSE) por_n = 1'b0;
    now_allowed = pd === 1'b0 && vdd >= V_READY;
    if (now_allowed && !allowed) from_pd = pd_before !== 1'b0;
    if (!now_allowed) ready = 1'b0;
    allowed = now_allowed;
    pd_before = pd;
  endfunction

  // Both fall from unknown at time zero, so the SAR's asynchronous resets see an
  // edge. The zero delay lets every process of the SAR wait on that edge first,
  // which Icarus does not promise otherwise. A supply set where it is declared
  // makes no event, so the levels are read once here as well.
  initial begin
    #0;
    ready = 1'b0;
    por_n = 1'b0;
    update();
  end

  always @(vdd or pd) update();

  // READY DELAY
  initial begin
    forever begin
      realtime delay;
      wait (allowed);
      delay = (from_pd ? t_wake : t_ready) * 1.0e9;
      fork
        #(delay);
        wait (!allowed);
      join_any
      disable fork;
      if (allowed) begin
        ready = 1'b1;
        por_n = 1'b1;
        wait (!allowed);
      end
    end
  end

endmodule

// MACRO
// The analog part of the macro around the SAR: the trimmed source, the
// integrator on IOUT_CAL with its reset, and the comparator fired once per
// window. The SAR itself is the RTL.
module pienar_model_analog
  import pienar_model_pkg::*;
(
  input  real        temp,   // C
  input  real        vdd,    // V
  input  real        vref,   // V
  input  logic [4:0] code,
  input  logic       done,
  input  logic       integ,  // 0 holds the integrator at VSS
  input  logic       fire,
  output logic       one,    // V_INT > VREF as FIRE rose, once resolved
  output logic       zero,   // V_INT < VREF as FIRE rose, once resolved
  output real        v_integ,
  output real        i_iout  // A into the consumer, zero until done
);

  timeunit 1ns;
  timeprecision 1ps;

  real t_last;    // ns, last event
  real i_last;    // A into the integrator since then

  // INTEGRATOR
  // The current changes only at events (code, done, reset, temperature or
  // supply), so V_INT is linear between them and is brought up to date at each.
  function automatic real v_now();
    return v_integ + i_last * ($realtime - t_last) * 1.0e-9 / c_int;
  endfunction

  initial begin
    v_integ = 0.0;
    t_last = 0.0;
    i_last = 0.0;
    one = 1'b0;
    zero = 1'b0;
  end

  always @(integ or code or done or temp or vdd) begin
    v_integ = integ ? v_now() : 0.0;
    i_last = integ && !done ? i_out(int'(code), 1'b0, temp, vdd) : 0.0;
    t_last = $realtime;
  end

  // COMPARATOR
  // V_INT is compared as FIRE rises and the decision shows t_decide later, if
  // FIRE is still high. FIRE low precharges the StrongARM, which clears both.
  always @(posedge fire) begin
    bit above;
    above = v_now() > vref + v_offset;
    #(t_decide * 1.0e9);
    if (fire) begin
      one = above;
      zero = !above;
    end
  end

  always @(negedge fire) begin
    #(T_PRECHARGE * 1.0e9);
    if (!fire) begin
      one = 1'b0;
      zero = 1'b0;
    end
  end

  // OUTPUT
  assign i_iout = done ? i_out(int'(code), 1'b1, temp, vdd) : 0.0;

endmodule

// Whole macro: the start-up timing and the analog model with the SAR's RTL.
module pienar_model
  import pienar_model_pkg::*;
(
  input  real        temp,
  input  real        vdd,
  input  real        vref,
  input  logic       clk,
  input  logic       pd,
  input  logic       recal,
  output logic [4:0] code,
  output logic       done,
  output real        i_iout
);

  logic ready;
  logic por_n;
  logic integ;
  logic fire;
  logic one;
  logic zero;
  real  v_integ;

  pienar_model_startup startup (
    .vdd   (vdd),
    .pd    (pd),
    .ready (ready),
    .por_n (por_n)
  );

  pienar_sar sar (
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

  pienar_model_analog analog (
    .temp    (temp),
    .vdd     (vdd),
    .vref    (vref),
    .code    (code),
    .done    (done),
    .integ   (integ),
    .fire    (fire),
    .one     (one),
    .zero    (zero),
    .v_integ (v_integ),
    .i_iout  (i_iout)
  );

endmodule
