// Calibration sequencer, 5-bit successive-approximation register and held code of PIENAR.

module pienar_sar (
  input  logic       clk,
  input  logic       ready,  // low resets every search flop
  input  logic       cmp,    // 1 when V_INT > VREF
  input  logic       por_n,  // low clears the held code
  input  logic       recal,  // sampled at the capture edge of a wake
  output logic [4:0] code,
  output logic       done,
  output logic       integ,  // 0 holds the integrator in reset
  output logic       fire
);

  logic       armed;      // ready captured
  logic       resume;     // wake on the held code, no search
  logic       woken;      // a falling edge has passed since ready rose
  logic       opening;    // first half of a window
  logic       ending;     // the edge that ends a window has passed
  logic       started;    // trial code 10000 set
  logic       window;     // second half of a window
  logic [4:0] guess;      // code under test during the search
  logic [4:0] trial;      // bit under test
  logic [4:0] decided;    // guess after the decision at this falling edge
  logic       last;       // this falling edge stores the fifth decision
  logic       held;       // held_code is valid
  logic [4:0] held_code;
  logic       sar_clk;

  // CLOCK GATE
  // done rises at a falling edge, while clk is low, so the gate cuts no pulse
  // short. The flops then see no clock until ready falls, which saves the
  // clock tree's power for as long as the code is held.
  assign sar_clk = clk & !done;

  // RISING EDGES
  // The reset state is all zeros because d_cosim starts every output at zero and
  // no edge reaches the model at time zero. Only armed sees ready leave reset close
  // to a clock edge, since every other flop holds its reset value until armed is set.
  // RECAL is read once, at the capture edge, and only a valid held code can skip
  // the search, so a power-up always searches.
  always_ff @(posedge sar_clk or negedge ready) begin
    if (!ready) begin
      armed   <= 1'b0;
      resume  <= 1'b0;
      opening <= 1'b0;
      ending  <= 1'b0;
    end else begin
      armed   <= 1'b1;
      if (!armed) resume <= held && !recal;
      opening <= started && !done && !window;
      ending  <= window;
    end
  end

  // FALLING EDGES
  // woken also sees ready close to an edge. It only picks which of two falling
  // edges raises done on a held-code wake, and both lie at least T after ready.
  // Every bit below the trial bit of guess is zero, so the trial bit is its
  // lowest set bit and needs no register, which saves five flops of leakage.
  assign trial   = guess & (~guess + 5'd1);
  assign decided = (cmp ? guess & ~trial : guess) | (trial >> 1);
  assign last    = ending && window && trial[0];

  always_ff @(negedge sar_clk or negedge ready) begin
    if (!ready) begin
      woken   <= 1'b0;
      started <= 1'b0;
      window  <= 1'b0;
      guess   <= '0;
      done    <= 1'b0;
    end else begin
      woken  <= 1'b1;
      window <= opening;

      if (resume) begin
        done <= woken;
      end else if (armed && !started) begin
        started <= 1'b1;
        guess   <= 5'b10000;
      end else if (ending && window) begin
        guess <= decided;
        done  <= trial[0];
      end
    end
  end

  // HELD CODE
  // Only por_n clears it, so it lasts through PD and every loss of ready. A
  // search from a wake that ends at 0 or 31 found no target (VREF not yet back)
  // and keeps the code it had.
  always_ff @(negedge sar_clk or negedge por_n) begin
    if (!por_n) begin
      held      <= 1'b0;
      held_code <= '0;
    end else if (last) begin
      held <= 1'b1;
      if (!held || (decided != 5'b00000 && decided != 5'b11111)) held_code <= decided;
    end
  end

  // OUTPUTS
  // Each gate sees one input change per edge, so integ stays high across the
  // edge that fires the comparator and neither output glitches.
  assign code  = started && !done ? guess : held_code;
  assign integ = opening || window;
  assign fire  = ending && window;

endmodule
