`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 100.0;        // 10 MHz
  localparam real DATA_DELAY = 50.0;     // d moves this long after the edge, as in the transistor benches
  localparam real CHECK_EARLY = 1.0;     // codes are judged this long before the next edge
  localparam real SETTLE = 0.001;        // the zero-delay gates settle within one time step
  localparam real LSB = 1.0 / 256.0;
  localparam real VREFN = 0.3;
  localparam real WATCHDOG = 100000.0;

  // Release offsets from the clock edge in ns. The inner ones lie within the recovery and removal
  // constraints of sg13g2_dfrbpq_1 in the kit's Liberty (about 0.6 ns at most).
  real offsets [13] = '{-20.0, -0.6, -0.1, -0.01, -0.001, 0.0, 0.001, 0.01, 0.1, 0.3, 0.6, 20.0, 49.0};

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  d = 8'd0;
  wire  [15:0] row;
  wire  [15:0] col;
  real         out;

  ovars_logic dut (.clk(clk), .rst_n(rst_n), .d(d), .row(row), .col(col));
  ovars_core_model core (.row(row), .col(col), .out(out));

  always #(PERIOD / 2.0) clk = ~clk;

  // FAILURE COUNT
  int failures = 0;
  int codes_checked = 0;
  int seed = 1;

  task automatic fail(input string what);
    failures++;
    $display("logic_tb FAIL %0.3f ns: %s", $realtime, what);
  endtask

  function automatic int line_index(input logic [15:0] lines);
    for (int i = 0; i < 16; i++)
      if (lines[i]) return i;
    return -1;
  endfunction

  function automatic bit one_hot(input logic [15:0] lines);
    return !$isunknown(lines) && $countones(lines) == 1;
  endfunction

  function automatic int current_code();
    if (!one_hot(row) || !one_hot(col)) return -1;
    return 16 * line_index(row) + line_index(col);
  endfunction

  function automatic logic [7:0] random_code();
    return $random(seed);
  endfunction

  // LINE MONITOR
  // Every settled change of the lines is judged once the first reset has been asserted. While
  // rst_n is low only code 0 may show, and after a release only code 0 or the code on d.
  bit armed = 1'b0;
  bit in_reset = 1'b0;
  int held_code = -1;

  always @(row or col) begin
    #(SETTLE);
    if (armed) begin
      if ($isunknown(row) || $isunknown(col))
        fail($sformatf("unknown lines, row %b col %b", row, col));
      else if (!one_hot(row) || !one_hot(col))
        fail($sformatf("not one row and one column, row %b col %b", row, col));
      else if (in_reset && current_code() != 0)
        fail($sformatf("code %0d during reset", current_code()));
      else if (!in_reset && held_code >= 0 && current_code() != 0 && current_code() != held_code)
        fail($sformatf("code %0d after a release with %0d on d", current_code(), held_code));
    end
  end

  task automatic expect_code(input int code, input string when);
    if (current_code() != code)
      fail($sformatf("%s: row %b col %b, expected code %0d", when, row, col, code));
  endtask

  // RESET TEST
  // rst_n falls 20 ns after an edge and must give code 0 at once. d then moves every period, is
  // held at a random nonzero code, and rst_n rises at the given offset from a clock edge. The
  // first edge after the release must still show code 0, and the third must have taken d.
  task automatic reset_and_release(input real offset);
    logic [7:0] code;
    real edge_time;
    real first_edge;

    @(posedge clk);
    #(20.0);
    rst_n = 1'b0;
    in_reset = 1'b1;
    armed = 1'b1;
    #(SETTLE);
    expect_code(0, "reset asserted");

    repeat (3) begin
      @(posedge clk);
      #(SETTLE);
      expect_code(0, "edge during reset");
      #(DATA_DELAY - SETTLE);
      d = random_code();
    end

    do code = random_code(); while (code == 8'd0);
    @(posedge clk);
    #(DATA_DELAY);
    d = code;
    edge_time = $realtime + PERIOD - DATA_DELAY;
    #(PERIOD - DATA_DELAY + offset);
    in_reset = 1'b0;
    held_code = code;
    rst_n = 1'b1;

    // An edge at the very instant of the release is not counted, because either order is possible.
    first_edge = offset < 0.0 ? edge_time : edge_time + PERIOD;
    #(first_edge - $realtime + SETTLE);
    expect_code(0, $sformatf("first edge after a release at %0.3f ns", offset));
    #(2.0 * PERIOD);
    expect_code(code, $sformatf("third edge after a release at %0.3f ns", offset));
  endtask

  // CODE TEST
  bit checked [256];

  task automatic check_code(input int code);
    real ideal;
    real expected;

    if (row !== (16'd1 << (code / 16)) || col !== (16'd1 << (code % 16)))
      fail($sformatf("code %0d gave row %b col %b", code, row, col));

    ideal = VREFN + code * LSB;
    expected = ideal + core.v_os + core.e_gain * (ideal - 0.8);
    if (out > expected + 0.5 * LSB || out < expected - 0.5 * LSB)
      fail($sformatf("code %0d gave %0.6f V, expected %0.6f V", code, out, expected));

    if (!checked[code]) codes_checked++;
    checked[code] = 1'b1;
  endtask

  // SEQUENCE
  int order [256];

  initial begin
    int swap;
    int other;

    for (int i = 0; i < 256; i++) order[i] = i;
    for (int i = 255; i > 0; i--) begin
      other = $unsigned($random(seed)) % (i + 1);
      swap = order[i];
      order[i] = order[other];
      order[other] = swap;
    end

    // The first reset comes before any clock edge, so no flip-flop has yet been clocked out of X.
    d = random_code();
    #(20.0);
    rst_n = 1'b0;
    in_reset = 1'b1;
    armed = 1'b1;
    #(SETTLE);
    expect_code(0, "reset asserted before the first edge");

    foreach (offsets[i])
      reset_and_release(offsets[i]);

    held_code = -1;
    @(posedge clk);
    #(DATA_DELAY);
    d = order[0];
    for (int i = 0; i < 256; i++) begin
      @(posedge clk);
      #(DATA_DELAY);
      if (i < 255) d = order[i + 1];
      #(PERIOD - DATA_DELAY - CHECK_EARLY);
      check_code(order[i]);
    end

    $display("logic_tb failures %0d", failures);
    $display("logic_tb codes_checked %0d", codes_checked);
    $display("logic_tb end");
    $finish;
  end

  initial begin
    #(WATCHDOG);
    $fatal(1, "logic_tb: no end after %0.0f ns", WATCHDOG);
  end

endmodule
