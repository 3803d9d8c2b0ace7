module rx_demux4_model (
  input  logic               clk,
  input  logic               clk200,
  input  logic               din,
  input  rx_model_pkg::tag_t tag_in,
  output logic [3:0]         q,
  output rx_model_pkg::tag_t [3:0] tag
);

  logic [3:0]         stage;
  rx_model_pkg::tag_t [3:0] stage_tag;

  initial begin
    stage = '0;
    q = '0;
    for (int i = 0; i < 4; i++) begin
      stage_tag[i] = '0;
      tag[i] = '0;
    end
  end

  // stage[3] holds the oldest bit, which leaves in q[0]
  always @(posedge clk) begin
    stage <= {stage[2:0], din};
    stage_tag[0] <= tag_in;
    for (int i = 1; i < 4; i++) stage_tag[i] <= stage_tag[i - 1];
  end

  always @(negedge clk200) begin
    for (int i = 0; i < 4; i++) begin
      q[i] <= stage[3 - i];
      tag[i] <= stage_tag[3 - i];
    end
  end

endmodule
