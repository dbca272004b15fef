// Lane map with one spare

module lane_map #(
  parameter bit Receive = 1'b0
) (
  input  logic [4:0]        broken_i,
  input  logic [16:0][15:0] in_i,
  output logic [16:0][15:0] out_o
);

  // Shift lanes at and above the broken one towards the spare
  always_comb begin
    for (int lane = 0; lane < 17; lane++) begin
      if (broken_i >= 5'd16 || 5'(lane) < broken_i) begin
        out_o[lane] = in_i[lane];
      end else if (Receive) begin
        out_o[lane] = (lane == 16) ? in_i[broken_i] : in_i[(lane + 1) % 17];
      end else begin
        out_o[lane] = (5'(lane) == broken_i) ? in_i[16] : in_i[(lane + 16) % 17];
      end
    end
  end

endmodule
