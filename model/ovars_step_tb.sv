// Full-scale steps of the ovars_core model behind the RTL of ovars_logic, with the stimulus of the transistor step.
`timescale 1ns / 1ps

module ovars_step_tb;

  localparam real PERIOD = 100.0;   // 10 MHz
  localparam real VDDL = 1.2;       // written clock swing
  localparam real EDGE = 0.5;       // written clock rise and fall time
  localparam real SAMPLE = 0.1;     // written time step
  localparam real STOP = 655.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [7:0]  d = 8'd0;
  logic [15:0] row, col;
  real         out;

  ovars_logic logic_dut (.clk(clk), .rst_n(rst_n), .d(d), .row(row), .col(col));
  ovars_core_model core (.row(row), .col(col), .out(out));

  // CLOCK, RESET AND CODE
  // As in the transistor step: clk rises through half swing at 50 ns and every 100 ns after,
  // reset is let go at 20 ns, the edge at 250 ns takes code 255 and the edge at 450 ns code 0.
  initial begin
    #50.0;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    rst_n = 1'b0;
    #20.0 rst_n = 1'b1;
  end

  initial begin
    #200.25 d = 8'd255;
    #200.0 d = 8'd0;
  end

  // The written clock has the 0.5 ns edges of the transistor bench, centred on the digital edges.
  function automatic real clock_volts(real time_ns);
    real phase;
    if (time_ns < 50.0 - EDGE / 2)
      return 0.0;
    phase = time_ns - (50.0 - EDGE / 2);
    phase = phase - PERIOD * $floor(phase / PERIOD);
    if (phase < EDGE)
      return VDDL * phase / EDGE;
    if (phase < PERIOD / 2)
      return VDDL;
    if (phase < PERIOD / 2 + EDGE)
      return VDDL * (1.0 - (phase - PERIOD / 2) / EDGE);
    return 0.0;
  endfunction

  // OUTPUT
  initial begin
    string path;
    int fd;
    real now;

    if (!$value$plusargs("step_out=%s", path))
      $fatal(1, "ovars_step_tb: no +step_out=FILE");
    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "ovars_step_tb: cannot write %s", path);
    $fdisplay(fd, " time v(clk) v(out)");

    for (int sample = 0; sample * SAMPLE <= STOP + 1e-6; sample++) begin
      now = sample * SAMPLE;
      #(now - $realtime);
      $fdisplay(fd, " %.6e %.6e %.9e", now * 1e-9, clock_volts(now), out);
    end
    $fclose(fd);
    $display("ovars_step_tb: written to %s", path);
    $finish;
  end

endmodule
