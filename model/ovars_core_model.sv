// Real-number model of ovars_core, taking the one-hot row and column lines and giving out in volts.
`timescale 1ns / 1ps

module ovars_core_model #(
    parameter real STEP_NS = 0.05   // output update interval
) (
    input  logic [15:0] row,
    input  logic [15:0] col,
    output real         out
);

  // PARAMETERS
  // Read from the file named by +ovars_params=FILE, one "name value" pair a line, in SI units.
  real tap [0:255];   // tap voltage of code 16 r + c, V
  real v_os;          // buffer offset at 0.8 V, V
  real e_gain;        // buffer gain error
  real t_d;           // code edge to the start of the output's move, ns
  real sr_up;         // rising slew rate, V/ns
  real sr_down;       // falling slew rate, V/ns
  real v_lin;         // error below which the buffer settles linearly, V
  real tau;           // linear settling time constant, ns

  function automatic void load_parameters();
    string path, line, name, rest;
    int fd, code, fields, number;
    real value;
    bit [255:0] tap_seen;
    bit [6:0] scalar_seen;
    int scalar;

    if (!$value$plusargs("ovars_params=%s", path))
      $fatal(1, "ovars_core_model: no +ovars_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "ovars_core_model: cannot open %s", path);

    // Each line is read whole, so that a line cut short or with a third field is refused
    // rather than run together with the next one.
    tap_seen = '0;
    scalar_seen = '0;
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      name = "";
      rest = "";
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields == -1 || (fields <= 0 && name == ""))
        continue;
      if (fields != 2)
        $fatal(1, "ovars_core_model: %s:%0d is not a name and a value", path, number);
      if (value != value || value - value != 0.0)
        $fatal(1, "ovars_core_model: %s:%0d gives %s a value that is not finite", path, number, name);

      scalar = -1;
      if (name.substr(0, 3) == "tap_") begin
        if ($sscanf(name, "tap_%d", code) != 1 || code < 0 || code > 255 || name != $sformatf("tap_%0d", code))
          $fatal(1, "ovars_core_model: %s:%0d has no tap %s", path, number, name);
        if (tap_seen[code])
          $fatal(1, "ovars_core_model: %s:%0d gives %s twice", path, number, name);
        tap[code] = value;
        tap_seen[code] = 1'b1;
      end else if (name == "v_os") begin
        v_os = value;
        scalar = 0;
      end else if (name == "e_gain") begin
        e_gain = value;
        scalar = 1;
      end else if (name == "t_d") begin
        t_d = value * 1e9;
        scalar = 2;
      end else if (name == "sr_up") begin
        sr_up = value * 1e-9;
        scalar = 3;
      end else if (name == "sr_down") begin
        sr_down = value * 1e-9;
        scalar = 4;
      end else if (name == "v_lin") begin
        v_lin = value;
        scalar = 5;
      end else if (name == "tau") begin
        tau = value * 1e9;
        scalar = 6;
      end else begin
        $fatal(1, "ovars_core_model: unknown parameter %s in %s", name, path);
      end
      if (scalar >= 0) begin
        if (scalar_seen[scalar])
          $fatal(1, "ovars_core_model: %s:%0d gives %s twice", path, number, name);
        scalar_seen[scalar] = 1'b1;
      end
    end
    $fclose(fd);

    if (!(&tap_seen) || !(&scalar_seen))
      $fatal(1, "ovars_core_model: %s lacks taps or parameters", path);
    if (sr_up <= 0.0 || sr_down <= 0.0 || tau <= 0.0 || v_lin <= 0.0 || t_d < 0.0)
      $fatal(1, "ovars_core_model: slew rates, v_lin and tau must be positive and t_d not negative");
  endfunction

  // STATIC OUTPUT
  function automatic real final_value(int code);
    return v_os + (1.0 + e_gain) * (tap[code] - 0.8) + 0.8;
  endfunction

  function automatic int line_index(logic [15:0] lines);
    if ($isunknown(lines) || $countones(lines) != 1)
      return -1;
    for (int i = 0; i < 16; i++)
      if (lines[i]) return i;
    return -1;
  endfunction

  // TARGET
  // A new selection reaches the buffer t_d after the code edge. Lines that are not one-hot
  // leave the target where it was; the logic bench judges the lines themselves.
  real target;
  bit  loaded = 1'b0;

  // The lines can change at time 0 before the parameters are read, so nothing is scheduled
  // until they are, and the first target is then taken from the lines as they stand.
  always @(row or col) begin
    if (loaded && line_index(row) >= 0 && line_index(col) >= 0)
      target <= #(t_d) final_value(16 * line_index(row) + line_index(col));
  end

  // DYNAMICS
  // Slew at SR_up or SR_down while the error exceeds v_lin, then decay as exp(-t / tau).
  initial begin
    real error, room;

    load_parameters();
    if (line_index(row) >= 0 && line_index(col) >= 0)
      target = final_value(16 * line_index(row) + line_index(col));
    else
      target = final_value(0);
    out = target;
    loaded = 1'b1;

    forever begin
      #(STEP_NS);
      error = target - out;
      if (error > v_lin) begin
        room = error - v_lin;
        if (sr_up * STEP_NS < room) out = out + sr_up * STEP_NS;
        else out = target - v_lin * $exp(-(STEP_NS - room / sr_up) / tau);
      end else if (error < -v_lin) begin
        room = -error - v_lin;
        if (sr_down * STEP_NS < room) out = out - sr_down * STEP_NS;
        else out = target + v_lin * $exp(-(STEP_NS - room / sr_down) / tau);
      end else begin
        out = target - error * $exp(-STEP_NS / tau);
      end
    end
  end

endmodule
