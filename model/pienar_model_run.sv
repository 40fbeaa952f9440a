// One calibration of the model at a given temperature and supply, the held code across the box, and two wakes.

module pienar_model_run
  import pienar_model_pkg::*;
;

  timeunit 1ns;
  timeprecision 1ps;

  localparam realtime PERIOD = 30517.578ns;   // 32.768 kHz
  localparam realtime HIGH = 15238.8ns;       // high time of the calib bench's clock
  localparam realtime FIRST_RISE = 7630ns;    // as the calib bench's clock
  localparam realtime TIMEOUT = 2ms;
  localparam realtime SLEEP = 100us;          // each power-down

  real        temp;
  real        vdd;
  real        vref;
  real        corner_temp;
  real        corner_vdd;
  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic       recal = 1'b0;
  logic [4:0] code;
  logic       done;
  real        i_iout;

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

  // CLOCK
  initial begin
    #(FIRST_RISE);
    forever begin
      clk = 1'b1;
      #(HIGH);
      clk = 1'b0;
      #(PERIOD - HIGH);
    end
  end

  // SETTINGS
  // The supply is in range from time zero, so ready comes t_ready later.
  initial begin
    int missing;
    missing = read_params();
    if (!$value$plusargs("temp=%g", temp)) missing++;
    if (!$value$plusargs("vdd=%g", vdd)) missing++;
    if (!$value$plusargs("vref=%g", vref)) vref = 0.5;
    if (missing != 0) $fatal(1, "%0d plusargs missing", missing);
    if (c_int <= 0.0 || i_unit <= 0.0) $fatal(1, "c_int and i_unit must be positive");
    if (t_ready <= 0.0 || t_wake <= 0.0) $fatal(1, "t_ready and t_wake must be positive");
    corner_temp = temp;
    corner_vdd = vdd;
  end

  task automatic wait_done();
    fork
      begin
        wait (done === 1'b1);
      end
      begin
        #(TIMEOUT);
        $fatal(1, "done never rose");
      end
    join_any
    disable fork;
  endtask

  // One power-down and wake, with done timed from PD's fall
  task automatic wake(input bit search_again, input string name);
    realtime t_wake_start;
    recal = search_again;
    pd = 1'b1;
    #(SLEEP);
    pd = 1'b0;
    t_wake_start = $realtime;
    wait_done();
    $display("%s_done_us = %.4f", name, ($realtime - t_wake_start) * 1.0e-3);
    #1us;
    $display("%s_code = %0d", name, code);
    $display("%s_i_out_na = %.6f", name, i_iout * 1.0e9);
    recal = 1'b0;
  endtask

  // RESULT
  // After done the code is held while the temperature and supply step through the box.
  initial begin
    realtime t_done;
    wait_done();
    t_done = $realtime;
    #1us;

    $display("code = %0d", code);
    $display("search_code = %0d", search(temp, vdd, vref, PERIOD * 1.0e-9));
    $display("i_out_na = %.6f", i_iout * 1.0e9);
    $display("target_na = %.6f", c_int * vref / (PERIOD * 1.0e-9) * 1.0e9);
    $display("done_at_us = %.4f", t_done * 1.0e-3);
    $display("done_time_us = %.4f", done_time(t_ready, FIRST_RISE * 1.0e-9, PERIOD * 1.0e-9,
                                               HIGH / PERIOD, t_decide) * 1.0e6);

    for (int t = 0; t <= 70; t += 10) begin
      for (int v = 0; v <= 6; v++) begin
        temp = real'(t);
        vdd = 1.08 + 0.04 * v;
        #1us;
        $display("hold %0.1f %0.3f %.6f", temp, vdd, i_iout * 1.0e9);
      end
    end

    // WAKES
    // The held code at the corner, then a new search with RECAL
    temp = corner_temp;
    vdd = corner_vdd;
    wake(1'b0, "wake");
    wake(1'b1, "recal");
    $finish;
  end

endmodule
