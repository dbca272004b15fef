// Kept copies of three lanes, written as Yosys writes a netlist

(* top =  1  *)
module benilo_rx(clk_word_i, rst_ni, rx_word_i);
  input clk_word_i;
  wire clk_word_i;
  input rst_ni;
  wire rst_ni;
  input [1:0] rx_word_i;
  wire [1:0] rx_word_i;
  wire _0041_;
  wire _0042_;
  wire \u_eye_search.coarse_next ;
  wire \u_eye_search.fine_left_next ;
  wire \u_eye_search.step_q[0] ;
  wire \u_eye_search.step_q[1] ;
  wire check_aligned;
  (* keep = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \u_eye_search.step_lane_q[0]$_DFF_PN0_  (
    .CLK(clk_word_i),
    .D(\u_eye_search.step_q[0] ),
    .Q(\u_eye_search.step_lane_q[0] ),
    .RESET_B(rst_ni)
  );
  (* keep = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \u_eye_search.step_lane_q[1]$_DFF_PN0_  (
    .CLK(clk_word_i),
    .D(\u_eye_search.step_q[1] ),
    .Q(\u_eye_search.step_lane_q[1] ),
    .RESET_B(rst_ni)
  );
  (* keep = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \u_eye_search.step_lane_q[2]$_DFF_PN0_  (
    .CLK(clk_word_i),
    .D(\u_eye_search.step_q[0] ),
    .Q(\u_eye_search.step_lane_q[2] ),
    .RESET_B(rst_ni)
  );
  (* keep = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \u_eye_search.step_lane_q[3]$_DFF_PN0_  (
    .CLK(clk_word_i),
    .D(\u_eye_search.step_q[1] ),
    .Q(\u_eye_search.step_lane_q[3] ),
    .RESET_B(rst_ni)
  );
  (* keep = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \u_eye_search.step_lane_q[4]$_DFF_PN0_  (
    .CLK(clk_word_i),
    .D(\u_eye_search.step_q[0] ),
    .Q(\u_eye_search.step_lane_q[4] ),
    .RESET_B(rst_ni)
  );
  (* keep = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \u_eye_search.step_lane_q[5]$_DFF_PN0_  (
    .CLK(clk_word_i),
    .D(\u_eye_search.step_q[1] ),
    .Q(\u_eye_search.step_lane_q[5] ),
    .RESET_B(rst_ni)
  );
  (* keep = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \u_eye_search.coarse_lane_q[0]$_DFF_PN0_  (
    .CLK(clk_word_i),
    .D(\u_eye_search.coarse_next ),
    .Q(\u_eye_search.coarse_lane_q[0] ),
    .RESET_B(rst_ni)
  );
  (* keep = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \u_eye_search.coarse_lane_q[1]$_DFF_PN0_  (
    .CLK(clk_word_i),
    .D(\u_eye_search.coarse_next ),
    .Q(\u_eye_search.coarse_lane_q[1] ),
    .RESET_B(rst_ni)
  );
  (* keep = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \u_eye_search.coarse_lane_q[2]$_DFF_PN0_  (
    .CLK(clk_word_i),
    .D(\u_eye_search.coarse_next ),
    .Q(\u_eye_search.coarse_lane_q[2] ),
    .RESET_B(rst_ni)
  );
  // one flop left of three, the packed copy merged
  (* keep = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \u_eye_search.fine_left_lane_q$_DFF_PN0_  (
    .CLK(clk_word_i),
    .D(\u_eye_search.fine_left_next ),
    .Q(\u_eye_search.fine_left_lane_q[0] ),
    .RESET_B(rst_ni)
  );
  (* keep = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \check_aligned_lane_q[0]$_DFF_PN0_  (
    .CLK(clk_word_i),
    .D(check_aligned),
    .Q(\check_aligned_lane_q[0] ),
    .RESET_B(rst_ni)
  );
  (* keep = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \check_aligned_lane_q[1]$_DFF_PN0_  (
    .CLK(clk_word_i),
    .D(check_aligned),
    .Q(\check_aligned_lane_q[1] ),
    .RESET_B(rst_ni)
  );
  (* keep = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \check_aligned_lane_q[2]$_DFF_PN0_  (
    .CLK(clk_word_i),
    .D(check_aligned),
    .Q(\check_aligned_lane_q[2] ),
    .RESET_B(rst_ni)
  );
  // flops and gates of no kept register
  sky130_fd_sc_hd__dfxtp_1 \gen_check[0].u_check.last_q[1]$_DFF_P_  (
    .CLK(clk_word_i),
    .D(rx_word_i[1]),
    .Q(\gen_check[0].u_check.last_q[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _2041_ (
    .CLK(clk_word_i),
    .D(_0041_),
    .Q(_0042_),
    .RESET_B(rst_ni)
  );
  sky130_fd_sc_hd__nand2_1 _2042_ (
    .A(_0042_),
    .B(rx_word_i[0]),
    .Y(_0041_)
  );
  assign check_aligned = _0042_;
endmodule
