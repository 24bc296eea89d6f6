module trim_select (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] delta,
    input  logic [1:0]  scale,
    input  logic [7:0]  target,
    output logic        done,
    output logic [2:0]  code,
    output logic        saturated
);
  // the code k minimises |delta * F * (25 + k) / (16 * (32 - k)) - target| with F = 16 + 3 * scale.
  // each step compares error / (32 - k), error = |delta * F * (25 + k) - 16 * target * (32 - k)|,
  // by cross-multiplying, so that no rounding enters and a tie keeps the lower code.
  // a delta of zero or less means the oscillator did not tune, and code 7 is taken as saturated.

  logic        running;
  logic [2:0]  step;
  logic        flat;
  logic [19:0] delta_scale;
  logic [24:0] product;
  logic [16:0] goal;
  logic [24:0] error;
  logic [5:0]  denominator;
  logic [24:0] best_error;
  logic [5:0]  best_denominator;
  logic        below_first;
  logic        better;
  logic [4:0]  factor;
  logic [19:0] delta_scale_next;

  always_comb
    case (scale)
      2'd0:    factor = 5'd16;
      2'd1:    factor = 5'd19;
      2'd2:    factor = 5'd22;
      default: factor = 5'd25;
    endcase

  assign delta_scale_next = 20'(delta[14:0]) * 20'(factor);

  assign error = (product > 25'(goal)) ? product - 25'(goal) : 25'(goal) - product;
  assign denominator = 6'd32 - 6'(step);
  assign better = 31'(error) * 31'(best_denominator) < 31'(best_error) * 31'(denominator);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running          <= 1'b0;
      step             <= '0;
      flat             <= 1'b0;
      delta_scale      <= '0;
      product          <= '0;
      goal             <= '0;
      best_error       <= '0;
      best_denominator <= '0;
      below_first      <= 1'b0;
      done             <= 1'b0;
      code             <= '0;
      saturated        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        running     <= 1'b1;
        step        <= '0;
        flat        <= delta[15] || delta == '0;
        delta_scale <= delta_scale_next;
        product     <= 25'(delta_scale_next) * 25'd25;
        goal        <= {target, 9'd0};
      end else if (running) begin
        if (step == '0 || better) begin
          code             <= step;
          best_error       <= error;
          best_denominator <= denominator;
        end
        if (step == '0) below_first <= 25'(goal) < product;
        product <= product + 25'(delta_scale);
        goal    <= goal - 17'({target, 4'd0});
        step    <= step + 1'b1;

        if (step == 3'd7) begin
          running <= 1'b0;
          done    <= 1'b1;
          if (flat) begin
            code      <= 3'd7;
            saturated <= 1'b1;
          end else if (better) begin
            saturated <= 25'(goal) > product;
          end else begin
            saturated <= code == 3'd0 && below_first;
          end
        end
      end
    end
endmodule
