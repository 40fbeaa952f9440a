// Calibration sequencer, 5-bit successive-approximation register and held code of PIENAR.

module pienar_sar (
  input  logic       clk,
  input  logic       ready,  // low resets every search flop
  input  logic       one,    // resolved decision, V_INT > VREF
  input  logic       zero,   // resolved decision, V_INT < VREF
  input  logic       por_n,  // low clears the held code
  input  logic       recal,  // read at the capture edge of a wake
  output logic [4:0] code,
  output logic       done,
  output logic       integ,  // 0 holds the integrator in reset
  output logic       fire
);

  logic       armed_rise;   // a rising edge has passed since ready rose
  logic       armed_fall;   // a falling edge has passed since ready rose
  logic       resume_rise;  // captured at a rising edge, held-code wake
  logic       resume_fall;  // captured at a falling edge, held-code wake
  logic       last_fall;    // the windows end on falling edges
  logic       open_rise;    // window opened at a rising edge
  logic       open_fall;    // window opened at a falling edge
  logic       fire_rise;    // closing rising edge of that window passed
  logic       fire_fall;    // closing falling edge of that window passed
  logic       live_rise;    // no decision since the rising-edge window opened
  logic       start;        // this edge opens a window
  logic       done_fall;    // done taken at a falling edge
  logic [2:0] step;         // decisions made, Gray code
  logic [4:0] kept;         // bits kept by the decisions so far
  logic [4:0] trial;        // bit under test
  logic       held;         // held_code is valid
  logic [4:0] held_code;
  logic       captured;
  logic       resume;
  logic       search;
  logic       finished;
  logic       use_result;
  logic       decide;
  logic       sar_clk;

  assign captured = armed_rise || armed_fall;
  assign resume   = resume_rise || resume_fall;
  assign search   = captured && !resume;

  // CLOCK GATE
  // done rises only while clk is low, so the gate cuts no pulse short. With the
  // windows on rising edges it waits for the falling edge after the fifth
  // decision. With the windows on falling edges that decision itself comes in
  // the low phase, at most 0.3 us after the edge, and raises done at once.
  assign sar_clk = clk & !done;
  assign done    = done_fall || (finished && last_fall);

  // CAPTURE
  // The first edge after ready, of either polarity, captures it and sets 10000.
  // Only the armed and resume flops see ready leave reset close to an edge. A
  // resume flop that misses it keeps its reset value and the wake searches, and
  // one that takes it while its armed flop does not is loaded again, with the
  // same value, at the next edge. Every other flop holds its reset value until
  // a capture has passed.
  always_ff @(posedge sar_clk or negedge ready) begin
    if (!ready) begin
      armed_rise  <= 1'b0;
      resume_rise <= 1'b0;
    end else begin
      armed_rise <= 1'b1;
      if (!captured) resume_rise <= held && !recal;
    end
  end

  always_ff @(negedge sar_clk or negedge ready) begin
    if (!ready) begin
      armed_fall  <= 1'b0;
      resume_fall <= 1'b0;
      last_fall   <= 1'b0;
      done_fall   <= 1'b0;
    end else begin
      armed_fall <= 1'b1;
      if (!captured) resume_fall <= held && !recal;
      if (armed_rise && !armed_fall) last_fall <= 1'b1;
      if (finished || (resume && armed_fall)) done_fall <= 1'b1;
    end
  end

  // WINDOWS
  // A window opens at the first edge after a capture or a decision and ends at
  // the next edge of its own polarity, which fires the comparator. Every
  // decision flips the parity of step, and a window is live only while that
  // parity is the one it opened with, so the decision itself drops FIRE and
  // INTEG. The StrongARM thus precharges while the integrator is reset, and ONE
  // or ZERO falls again before the next opening edge, even for a repeated
  // decision. Windows of the first window's polarity open at even parity and
  // the others at odd, so no flop records it, and each edge clears its own
  // stale window flops once the window of the other polarity has opened.
  assign live_rise = ^step ^ !last_fall;
  assign integ     = live_rise ? open_rise : open_fall;
  assign fire      = live_rise ? fire_rise : fire_fall;
  assign start     = search && !integ && !finished;

  always_ff @(posedge sar_clk or negedge ready) begin
    if (!ready) begin
      open_rise <= 1'b0;
      fire_rise <= 1'b0;
    end else begin
      open_rise <= start || (open_rise && live_rise);
      fire_rise <= open_rise && live_rise;
    end
  end

  always_ff @(negedge sar_clk or negedge ready) begin
    if (!ready) begin
      open_fall <= 1'b0;
      fire_fall <= 1'b0;
    end else begin
      open_fall <= start || (open_fall && !live_rise);
      fire_fall <= open_fall && !live_rise;
    end
  end

  // DECISIONS
  // Each flop here is clocked by ONE, by ZERO or by either, and reads only state
  // from earlier decisions, so no decision is sampled by the edge it makes.
  // step moves one bit at a time, so its parity, finished and done cannot
  // glitch.
  always_comb begin
    case (step)
      3'b000:  trial = 5'b10000;
      3'b001:  trial = 5'b01000;
      3'b011:  trial = 5'b00100;
      3'b010:  trial = 5'b00010;
      3'b110:  trial = 5'b00001;
      default: trial = 5'b00000;
    endcase
  end

  assign finished = step[2] && step[0];
  assign decide   = one || zero;

  always_ff @(posedge decide or negedge ready) begin
    if (!ready) begin
      step <= 3'b000;
    end else begin
      case (step)
        3'b000:  step <= 3'b001;
        3'b001:  step <= 3'b011;
        3'b011:  step <= 3'b010;
        3'b010:  step <= 3'b110;
        default: step <= 3'b111;
      endcase
    end
  end

  always_ff @(posedge zero or negedge ready) begin
    if (!ready) kept <= '0;
    else kept <= kept | trial;
  end

  // HELD CODE
  // Loaded as ONE or ZERO falls after the fifth decision, once that decision
  // has settled in kept. Only por_n clears it, so it lasts through PD and every
  // loss of ready. A search from a wake that ends at 0 or 31 found no target
  // (VREF not yet back) and keeps the code it had.
  assign use_result = !held || (kept != 5'b00000 && kept != 5'b11111);

  always_ff @(negedge decide or negedge por_n) begin
    if (!por_n) begin
      held      <= 1'b0;
      held_code <= '0;
    end else if (finished) begin
      held <= 1'b1;
      if (use_result) held_code <= kept;
    end
  end

  // OUTPUTS
  // CODE shows the trial code from the capture edge, the result from the fifth
  // decision on, and the held code otherwise.
  assign code = search && (!finished || use_result) ? kept | trial : held_code;

endmodule
