// One calibration of the model at a given temperature and supply, then the held code across the box.

module pienar_model_run
  import pienar_model_pkg::*;
;

  timeunit 1ns;
  timeprecision 1ps;

  localparam realtime PERIOD = 30517.578ns;   // 32.768 kHz
  localparam realtime HIGH = 15238.8ns;       // high time of the calib bench's clock
  localparam realtime FIRST_RISE = 7630ns;    // as the calib bench's clock
  localparam realtime TIMEOUT = 2ms;

  real        temp;
  real        vdd;
  real        vref;
  real        ready_us;
  logic       clk = 1'b0;
  logic       ready;
  logic [4:0] code;
  logic       done;
  real        i_iout;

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
  // ready falls from unknown at time zero, so that the SAR's asynchronous reset sees an edge.
  initial begin
    int missing;
    ready = 1'b0;
    missing = read_params();
    if (!$value$plusargs("temp=%g", temp)) missing++;
    if (!$value$plusargs("vdd=%g", vdd)) missing++;
    if (!$value$plusargs("vref=%g", vref)) vref = 0.5;
    if (!$value$plusargs("ready_us=%g", ready_us)) ready_us = 20.0;
    if (missing != 0) $fatal(1, "%0d plusargs missing", missing);
    if (c_int <= 0.0 || i_unit <= 0.0) $fatal(1, "c_int and i_unit must be positive");

    #(ready_us * 1us);
    ready = 1'b1;
  end

  // RESULT
  // After done the code is held while the temperature and supply step through the box.
  initial begin
    realtime t_done;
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
    t_done = $realtime;
    #1us;

    $display("code = %0d", code);
    $display("search_code = %0d", search(temp, vdd, vref, PERIOD * 1.0e-9));
    $display("i_out_na = %.6f", i_iout * 1.0e9);
    $display("target_na = %.6f", c_int * vref / (PERIOD * 1.0e-9) * 1.0e9);
    $display("done_at_us = %.4f", t_done * 1.0e-3);
    $display("done_time_us = %.4f", done_time(ready_us * 1.0e-6, FIRST_RISE * 1.0e-9, PERIOD * 1.0e-9,
                                               HIGH / PERIOD) * 1.0e6);

    for (int t = 0; t <= 70; t += 10) begin
      for (int v = 0; v <= 6; v++) begin
        temp = real'(t);
        vdd = 1.08 + 0.04 * v;
        #1us;
        $display("hold %0.1f %0.3f %.6f", temp, vdd, i_iout * 1.0e9);
      end
    end
    $finish;
  end

endmodule
