`timescale 1ns / 1ps

module pienar_reset_tb;

  import pienar_model_pkg::*;

  `include "bench_parameters.svh"

  localparam realtime PERIOD = 30517.578ns;
  localparam realtime SETTLE = 1ns;
  localparam int SIDES = 2;    // PD low and PD high from power-up
  localparam int COPIES = 3;   // running clock, clock held low, clock held high

  // Each side has its own start-up model and three copies of the SAR, which see
  // the same ready, por_n, ONE and ZERO: one with a running clock that starts
  // unknown, one with the clock held low and one with it held high. RECAL, ONE
  // and ZERO start unknown as well.
  real        vdd = 0.0;
  logic       pd[SIDES];
  logic       recal;
  logic       one_drive;
  logic       zero_drive;
  logic       running_clk;
  logic       low_clk = 1'b0;
  logic       high_clk = 1'b1;
  logic       ready_unknown[SIDES];   // forces ready unknown
  bit         use_model = 1'b0;

  wire  [7:0] outputs[SIDES][COPIES];
  wire        ready[SIDES];
  wire        por_n[SIDES];

  // DEVICES UNDER TEST
  for (genvar s = 0; s < SIDES; s++) begin : side
    logic       ready_source;
    logic       model_one;
    logic       model_zero;
    wire        one;
    wire        zero;
    logic [4:0] code[COPIES];
    logic       done[COPIES];
    logic       integ[COPIES];
    logic       fire[COPIES];
    real        v_integ;
    real        i_iout;

    assign ready[s] = ready_unknown[s] === 1'b1 ? 1'bx : ready_source;
    assign one = use_model ? model_one : one_drive;
    assign zero = use_model ? model_zero : zero_drive;
    for (genvar n = 0; n < COPIES; n++) begin : copy
      assign outputs[s][n] = {code[n], done[n], integ[n], fire[n]};
    end

    pienar_model_startup startup (
      .vdd (vdd), .pd (pd[s]), .ready (ready_source), .por_n (por_n[s])
    );

    pienar_sar running (
      .clk (running_clk), .ready (ready[s]), .one (one), .zero (zero), .por_n (por_n[s]), .recal (recal),
      .code (code[0]), .done (done[0]), .integ (integ[0]), .fire (fire[0])
    );

    pienar_sar held_low (
      .clk (low_clk), .ready (ready[s]), .one (one), .zero (zero), .por_n (por_n[s]), .recal (recal),
      .code (code[1]), .done (done[1]), .integ (integ[1]), .fire (fire[1])
    );

    pienar_sar held_high (
      .clk (high_clk), .ready (ready[s]), .one (one), .zero (zero), .por_n (por_n[s]), .recal (recal),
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
      .one     (model_one),
      .zero    (model_zero),
      .v_integ (v_integ),
      .i_iout  (i_iout)
    );
  end

  // COUNTING
  int unknowns = 0;
  int samples = 0;

  function automatic int unknown_bits(input logic [7:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 8; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // Unknown bits of the first copies of every side
  task automatic sample(input string moment, input int copies);
    int bad;
    for (int s = 0; s < SIDES; s++) begin
      for (int n = 0; n < copies; n++) begin
        bad = unknown_bits(outputs[s][n]);
        samples++;
        if (bad > 0) begin
          unknowns += bad;
          $display("unknown at %0.3f ns, PD %0d, copy %0d, %s: code %b done %b integ %b fire %b",
                   $realtime, s, n, moment, outputs[s][n][7:3], outputs[s][n][2], outputs[s][n][1],
                   outputs[s][n][0]);
        end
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

  task automatic edges(input int count, input string moment, input int copies);
    repeat (count) begin
      @(running_clk);
      #(SETTLE);
      sample(moment, copies);
    end
  endtask

  // SEQUENCE
  initial begin
    set_bench_parameters();
    pd[0] = 1'b0;
    pd[1] = 1'b1;
    ready_unknown[0] = 1'b0;
    ready_unknown[1] = 1'b0;

    // Unknown start with no supply
    recal = 1'bx;
    one_drive = 1'bx;
    zero_drive = 1'bx;
    #(SETTLE);
    sample("no supply, clock, RECAL, ONE and ZERO unknown", COPIES);

    // Supply with the clock unknown or held
    vdd = 1.2;
    #(SETTLE);
    sample("supply up, clock unknown or held", COPIES);

    // Clock running and ONE and ZERO unknown, ready not yet up
    clock_on = 1'b1;
    #(SETTLE);
    sample("clock running, before ready", COPIES);

    // Ready on the PD-low side, RECAL unknown at power-up
    wait (ready[0] === 1'b1);
    #(SETTLE);
    sample("ready high, before the first edge", COPIES);
    edges(4, "search with ONE and ZERO unknown", COPIES);

    // Unknown ready mid-search, then PD
    use_model = 1'b1;
    ready_unknown[0] = 1'b1;
    edges(2, "ready unknown", 0);
    pd[0] = 1'b1;
    ready_unknown[0] = 1'b0;
    #(SETTLE);
    sample("PD after an unknown ready", COPIES);

    // Whole calibration with the model on both sides, every edge sampled
    recal = 1'b0;
    @(posedge running_clk);
    #(PERIOD / 3);
    pd[0] = 1'b0;
    pd[1] = 1'b0;
    #(SETTLE);
    sample("PD falls", COPIES);
    edges(34, "calibration", 1);

    // Held-code wake on the PD-low side, a search on the other
    pd[0] = 1'b1;
    pd[1] = 1'b1;
    #(SETTLE);
    sample("PD after done", COPIES);
    @(posedge running_clk);
    #(PERIOD / 5);
    pd[0] = 1'b0;
    pd[1] = 1'b0;
    edges(8, "held-code wake", 1);

    // Supply collapse during PD, then a wake that must search
    pd[0] = 1'b1;
    pd[1] = 1'b1;
    edges(2, "PD", COPIES);
    vdd = 0.2;
    #(SETTLE);
    sample("supply collapse during PD", COPIES);
    vdd = 1.2;
    edges(2, "supply back during PD", COPIES);
    pd[0] = 1'b0;
    edges(34, "search after the collapse", 1);

    // Reset after done with the clock held
    clock_on = 1'b0;
    @(negedge running_clk);
    pd[0] = 1'b1;
    #(SETTLE);
    sample("PD after done, clock stopped", COPIES);

    $display("%0d samples of 8 outputs", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
