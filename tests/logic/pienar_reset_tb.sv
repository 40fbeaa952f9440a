`timescale 1ns / 1ps

module pienar_reset_tb;

  import pienar_model_pkg::*;

  `include "bench_parameters.svh"

  localparam realtime PERIOD = 30517.578ns;
  localparam realtime SETTLE = 1ns;

  // Three copies see the same ready and cmp: one with a running clock that starts
  // unknown, one with the clock held low and one with it held high.
  logic       ready;
  logic       cmp_drive;
  logic       running_clk;
  logic       low_clk = 1'b0;
  logic       high_clk = 1'b1;
  bit         use_model = 1'b0;

  logic [4:0] code[3];
  logic       done[3];
  logic       integ[3];
  logic       fire[3];
  logic       model_cmp;
  logic       cmp;
  real        v_integ;
  real        i_iout;

  assign cmp = use_model ? model_cmp : cmp_drive;

  // DEVICES UNDER TEST
  pienar_sar running (
    .clk (running_clk), .ready (ready), .cmp (cmp),
    .code (code[0]), .done (done[0]), .integ (integ[0]), .fire (fire[0])
  );

  pienar_sar held_low (
    .clk (low_clk), .ready (ready), .cmp (cmp),
    .code (code[1]), .done (done[1]), .integ (integ[1]), .fire (fire[1])
  );

  pienar_sar held_high (
    .clk (high_clk), .ready (ready), .cmp (cmp),
    .code (code[2]), .done (done[2]), .integ (integ[2]), .fire (fire[2])
  );

  pienar_model_analog analog (
    .temp    (27.0),
    .vdd     (1.2),
    .vref    (0.5),
    .code    (code[0]),
    .done    (done[0]),
    .integ   (integ[0]),
    .fire    (fire[0]),
    .cmp     (model_cmp),
    .v_integ (v_integ),
    .i_iout  (i_iout)
  );

  // COUNTING
  int unknowns = 0;
  int samples = 0;

  function automatic int unknown_bits(input logic [7:0] outputs);
    int count;
    count = 0;
    for (int i = 0; i < 8; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  // Unknown bits of the first copies
  task automatic sample(input string moment, input int copies);
    int bad;
    for (int n = 0; n < copies; n++) begin
      bad = unknown_bits({code[n], done[n], integ[n], fire[n]});
      samples++;
      if (bad > 0) begin
        unknowns += bad;
        $display("unknown at %0.3f ns, copy %0d, %s: code %b done %b integ %b fire %b",
                 $realtime, n, moment, code[n], done[n], integ[n], fire[n]);
      end
    end
  endtask

  // CLOCK
  bit clock_on = 1'b0;

  initial begin
    running_clk = 1'bx;
    forever begin
      wait (clock_on);
      running_clk = 1'b1;
      #(PERIOD / 2);
      running_clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // SEQUENCE
  initial begin
    set_bench_parameters();

    // Unknown start
    ready = 1'bx;
    cmp_drive = 1'bx;
    #(3 * SETTLE);

    // Reset with the clock unknown or held
    ready = 1'b0;
    #(SETTLE);
    sample("ready low, clock unknown or held", 3);

    // Reset with the clock running and cmp unknown
    #(10 * SETTLE);
    clock_on = 1'b1;
    repeat (6) begin
      @(running_clk);
      #(SETTLE);
      sample("ready low, clock running", 3);
    end

    // Ready rises between edges
    @(posedge running_clk);
    #(PERIOD / 4);
    ready = 1'b1;
    #(SETTLE);
    sample("ready high, before the first edge", 3);

    // Unknown ready mid-search, then reset again
    use_model = 1'b1;
    repeat (5) @(posedge running_clk);
    #(PERIOD / 4);
    ready = 1'bx;
    repeat (2) @(running_clk);
    ready = 1'b0;
    #(SETTLE);
    sample("ready low after an unknown ready", 3);

    // Whole calibration with the model, every edge sampled
    @(posedge running_clk);
    #(PERIOD / 3);
    ready = 1'b1;
    #(SETTLE);
    sample("ready high again, before the first edge", 3);
    repeat (30) begin
      @(running_clk);
      #(SETTLE);
      sample("calibration", 1);
    end
    // Reset after done with the clock held
    clock_on = 1'b0;
    @(negedge running_clk);
    ready = 1'b0;
    #(SETTLE);
    sample("ready low after done", 3);

    $display("%0d samples of 8 outputs", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
