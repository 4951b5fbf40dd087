module diorc_toggle (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tog,
  output logic       pulse,
  output logic [1:0] edges
);

  logic first, second, last, rising_first, rising_second;

  // the divider edges follow the rising reference edges, so the samplers take the falling ones
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first  <= 1'b0;
      second <= 1'b0;
    end else begin
      first  <= tog;
      second <= first;
    end
  end

  // A second pair takes the rising edges too, for a divider that runs free of the reference. Its sample of two
  // edges back lies between the falling samples that pulse compares, so edges counts up to two changes a cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last          <= 1'b0;
      rising_first  <= 1'b0;
      rising_second <= 1'b0;
    end else begin
      last          <= second;
      rising_first  <= tog;
      rising_second <= rising_first;
    end
  end

  assign pulse = second ^ last;
  assign edges = 2'(last ^ rising_second) + 2'(rising_second ^ second);

endmodule
