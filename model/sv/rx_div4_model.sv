module rx_div4_model (
  input  logic clk,
  input  logic rst_n,
  output logic clk200
);

  logic half;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      half <= 1'b0;
      clk200 <= 1'b0;
    end else begin
      half <= !half;
      if (half) clk200 <= !clk200;
    end
  end

endmodule
