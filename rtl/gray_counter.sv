module gray_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  for (genvar i = 0; i < WIDTH; i++) begin : to_binary
    assign binary[i] = ^gray[WIDTH-1:i];
  end

  assign binary_next = binary + 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) gray <= '0;
    else gray <= binary_next ^ (binary_next >> 1);
endmodule
