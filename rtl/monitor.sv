module monitor (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [11:0] phase,
    input  logic        start,
    input  logic [1:0]  length,
    output logic        done,
    output logic [15:0] count
);
  // done is high exactly W + 1 cycles after the cycle of start. behind the two capture flops
  // and the increment register, the window holds the phase edges of cycles start - 2 to start + W - 3.

  localparam int PHASES = 12;

  logic [9:0] gray           [PHASES];
  logic [9:0] capture_first  [PHASES];
  logic [9:0] capture_second [PHASES];
  logic [2:0] binary         [PHASES];
  logic [2:0] previous       [PHASES];
  logic [2:0] increment      [PHASES];
  logic [6:0] step_next;
  logic [6:0] step_sum;
  logic [15:0] total;
  logic [8:0] remaining;
  logic [8:0] window;
  logic active;

  for (genvar k = 0; k < PHASES; k++) begin : counters
    gray_counter #(.WIDTH(10)) counter (
        .clk  (phase[k]),
        .rst_n(rst_n),
        .gray (gray[k])
    );
  end

  for (genvar k = 0; k < PHASES; k++) begin : low_bits
    assign binary[k] = {^capture_second[k][9:2], ^capture_second[k][9:1], ^capture_second[k][9:0]};
  end

  always_comb begin
    step_next = '0;
    for (int k = 0; k < PHASES; k++) begin
      increment[k] = binary[k] - previous[k];
      step_next    = step_next + 7'(increment[k]);
    end
  end

  always_comb
    case (length)
      2'd0:    window = 9'd32;
      2'd1:    window = 9'd128;
      default: window = 9'd256;
    endcase

  // capture into ref_clk
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      for (int k = 0; k < PHASES; k++) begin
        capture_first[k]  <= '0;
        capture_second[k] <= '0;
        previous[k]       <= '0;
      end
    else
      for (int k = 0; k < PHASES; k++) begin
        capture_first[k]  <= gray[k];
        capture_second[k] <= capture_first[k];
        previous[k]       <= binary[k];
      end

  // window
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      step_sum  <= '0;
      total     <= '0;
      remaining <= '0;
      active    <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      step_sum <= step_next;
      done     <= 1'b0;
      if (start) begin
        active    <= 1'b1;
        remaining <= window;
        total     <= '0;
      end else if (active) begin
        total     <= total + 16'(step_sum);
        remaining <= remaining - 1'b1;
        if (remaining == 9'd1) begin
          active <= 1'b0;
          done   <= 1'b1;
          count  <= total + 16'(step_sum);
        end
      end
    end
endmodule
