module logic_load (
  input  logic       clk,
  input  logic       reset_b,
  output logic [7:0] out
);

  localparam logic [15:0] LFSR_SEED = 16'hACE1;

  logic [15:0] lfsr;
  logic [11:0] count;
  logic        feedback;

  // taps 16, 15, 13, 4: x^16 + x^15 + x^13 + x^4 + 1
  assign feedback = lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3];

  always_ff @(posedge clk or negedge reset_b) begin
    if (!reset_b) begin
      lfsr  <= LFSR_SEED;
      count <= '0;
    end else begin
      lfsr  <= {lfsr[14:0], feedback};
      count <= count + 12'd1;
    end
  end

  // fold every flop onto the outputs so that one wrong bit shows on the same cycle
  assign out[3:0] = lfsr[3:0] ^ lfsr[7:4] ^ lfsr[11:8] ^ lfsr[15:12];
  assign out[7:4] = count[3:0] ^ count[7:4] ^ count[11:8];

endmodule
