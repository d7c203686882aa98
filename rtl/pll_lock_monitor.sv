// Divider count and lockdet sample crossing

module pll_lock_monitor (
  input  logic clk,
  input  logic rst_n,
  input  logic div,
  input  logic sample,
  output logic count_ok,
  output logic sample_set
);

  logic [3:0] div_binary;
  logic [3:0] div_gray;
  logic [3:0] div_next;
  logic [3:0] gray_captured;
  logic [3:0] gray_meta;
  logic [3:0] gray_sync;
  logic [3:0] count_now;
  logic [3:0] count_last;
  logic       count_valid;
  logic       sample_meta;

  function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
    gray_to_binary[3] = gray[3];
    for (int i = 2; i >= 0; i--)
      gray_to_binary[i] = gray_to_binary[i + 1] ^ gray[i];
  endfunction

  // Count div in Gray code. The reset is released asynchronously to div, and a count upset by
  // it only delays lock, which needs 64 good cycles.
  assign div_next = div_binary + 4'd1;

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      div_binary <= 4'd0;
      div_gray   <= 4'd0;
    end else begin
      div_binary <= div_next;
      div_gray   <= div_next ^ (div_next >> 1);
    end
  end

  // In lock the div edge sits within picoseconds of the rising ref edge, so the count is
  // captured on the falling edge, half a period from its own transition.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) gray_captured <= 4'd0;
    else        gray_captured <= div_gray;
  end

  // Synchronise into the ref domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta   <= 4'd0;
      gray_sync   <= 4'd0;
      sample_meta <= 1'b0;
      sample_set  <= 1'b0;
    end else begin
      gray_meta   <= gray_captured;
      gray_sync   <= gray_meta;
      sample_meta <= sample;
      sample_set  <= sample_meta;
    end
  end

  // Compare the div advance with one ref cycle
  assign count_now = gray_to_binary(gray_sync);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_last  <= 4'd0;
      count_valid <= 1'b0;
      count_ok    <= 1'b0;
    end else begin
      count_last  <= count_now;
      count_valid <= 1'b1;
      count_ok    <= count_valid && (count_now - count_last == 4'd1);
    end
  end

endmodule
