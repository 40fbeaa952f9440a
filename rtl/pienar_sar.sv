// Calibration sequencer and 5-bit successive-approximation register of PIENAR.

module pienar_sar (
  input  logic       clk,
  input  logic       ready,  // low resets every flop
  input  logic       cmp,    // 1 when V_INT > VREF
  output logic [4:0] code,
  output logic       done,
  output logic       integ,  // 0 holds the integrator in reset
  output logic       fire
);

  logic       armed;    // ready captured
  logic       opening;  // first half of a window
  logic       ending;   // the edge that ends a window has passed
  logic       started;  // trial code 10000 set
  logic       window;   // second half of a window
  logic [4:0] trial;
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
  always_ff @(posedge sar_clk or negedge ready) begin
    if (!ready) begin
      armed   <= 1'b0;
      opening <= 1'b0;
      ending  <= 1'b0;
    end else begin
      armed   <= 1'b1;
      opening <= started && !done && !window;
      ending  <= window;
    end
  end

  // FALLING EDGES
  always_ff @(negedge sar_clk or negedge ready) begin
    if (!ready) begin
      started <= 1'b0;
      window  <= 1'b0;
      trial   <= '0;
      code    <= '0;
      done    <= 1'b0;
    end else begin
      window <= opening;

      if (armed && !started) begin
        started <= 1'b1;
        trial   <= 5'b10000;
        code    <= 5'b10000;
      end else if (ending && window) begin
        code  <= (cmp ? code & ~trial : code) | (trial >> 1);
        trial <= trial >> 1;
        done  <= trial[0];
      end
    end
  end

  // OUTPUTS
  // Each gate sees one input change per edge, so integ stays high across the
  // edge that fires the comparator and neither output glitches.
  assign integ = opening || window;
  assign fire  = ending && window;

endmodule
