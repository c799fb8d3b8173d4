// fdiv edge counter, gated from the clk_logic domain
module mlc_counter (
  input  logic        fdiv,
  input  logic        rst_n,
  input  logic        gate,
  output logic [15:0] count
);

  logic gate_sync;
  logic gate_last;

  mlc_sync gate_synchroniser (
    .clk  (fdiv),
    .rst_n(rst_n),
    .d    (gate),
    .q    (gate_sync)
  );

  // restart on the first edge of each window, hold the count once it closes
  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      gate_last <= 1'b0;
      count     <= '0;
    end else begin
      gate_last <= gate_sync;
      if (gate_sync && !gate_last)
        count <= 16'd1;
      else if (gate_sync && count != 16'hffff)
        count <= count + 16'd1;
    end
  end

endmodule
