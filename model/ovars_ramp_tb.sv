// Full code ramp of the ovars_core model behind the RTL of ovars_logic, one value a code.
`timescale 1ns / 1ps

module ovars_ramp_tb;

  localparam real PERIOD = 100.0;       // 10 MHz
  localparam real FIRST_EDGE = 250.0;   // first edge after the reset release, takes code 0
  localparam real READ_EARLY = 0.001;   // each code is read this long before the next edge

  logic        clk = 1'b0;
  logic        rst_n;
  logic [7:0]  d = 8'd0;
  logic [15:0] row, col;
  real         out;

  ovars_logic logic_dut (.clk(clk), .rst_n(rst_n), .d(d), .row(row), .col(col));
  ovars_core_model core (.row(row), .col(col), .out(out));

  // CLOCK AND RESET
  // Rising edges at 50 ns and every 100 ns after, as in the transistor benches. The reset is
  // let go at 20 ns and leaves the register after the edges at 50 and 150 ns.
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

  // CODES
  // Code k is applied half a period before the edge that takes it, at FIRST_EDGE + k PERIOD,
  // and read just before the edge after that one.
  initial begin
    for (int code = 0; code < 256; code++) begin
      #(FIRST_EDGE - PERIOD / 2 + code * PERIOD - $realtime);
      d = code[7:0];
    end
  end

  initial begin
    string path;
    int fd;

    if (!$value$plusargs("ramp_out=%s", path))
      $fatal(1, "ovars_ramp_tb: no +ramp_out=FILE");
    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "ovars_ramp_tb: cannot write %s", path);
    $fdisplay(fd, " code v(out) error");

    for (int code = 0; code < 256; code++) begin
      #(FIRST_EDGE + (code + 1) * PERIOD - READ_EARLY - $realtime);
      $fdisplay(fd, " %0d %.9e %.9e", code, out, out - core.target);
    end
    $fclose(fd);
    $display("ovars_ramp_tb: 256 codes written to %s", path);
    $finish;
  end

endmodule
