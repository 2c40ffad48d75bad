// Code register of the Ovars DAC, held as one-hot row and column lines.
module ovars_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  d,
    output logic [15:0] row,
    output logic [15:0] col
);

  // DECODERS
  logic [15:0] row_next;
  logic [15:0] col_next;

  always_comb begin
    row_next = 16'd1 << d[7:4];
    col_next = 16'd1 << d[3:0];
  end

  // RESET RELEASE
  // rst_n clears everything at once but is let go through two flip-flops on clk. Released
  // straight into the register near a clock edge, it could leave row 0 set while another row
  // takes a code, and two closed rows short part of the ladder.
  logic [1:0] release_q;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      release_q <= 2'b00;
    else
      release_q <= {release_q[0], 1'b1};
  end

  assign rst_sync_n = release_q[1];

  // REGISTER
  // The lines are registered after decoding, so each one comes straight from a flip-flop and cannot glitch.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      row <= 16'd1;
      col <= 16'd1;
    end else begin
      row <= row_next;
      col <= col_next;
    end
  end

endmodule
