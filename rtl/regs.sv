// Register port

module regs #(
  parameter int unsigned          NumCtrl   = 2,
  parameter logic [NumCtrl*16-1:0] CtrlReset = '0
) (
  input  logic                      clk_i,
  input  logic                      rst_ni,
  input  logic                      we_i,
  input  logic [3:0]                addr_i,
  input  logic [15:0]               wdata_i,
  output logic [15:0]               rdata_o,
  output logic [NumCtrl-1:0][15:0]  ctrl_o,
  output logic [NumCtrl-1:0]        written_o,
  input  logic [15:0]               flag_set_i,
  output logic [15:0]               flags_o,
  input  logic [15:0][15:0]         status_i
);

  localparam logic [3:0] FlagAddr = 4'(NumCtrl);

  // Control registers
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_o    <= CtrlReset;
      written_o <= '0;
    end else begin
      for (int i = 0; i < NumCtrl; i++) begin
        written_o[i] <= we_i && (addr_i == 4'(i));
        if (we_i && (addr_i == 4'(i))) begin
          ctrl_o[i] <= wdata_i;
        end
      end
    end
  end

  // Sticky flags, write one to clear
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      flags_o <= 16'd0;
    end else if (we_i && (addr_i == FlagAddr)) begin
      flags_o <= (flags_o & ~wdata_i) | flag_set_i;
    end else begin
      flags_o <= flags_o | flag_set_i;
    end
  end

  // Read data, registered so that the port adds no path through the block
  logic [15:0] rdata_d;

  always_comb begin
    if (addr_i < FlagAddr) begin
      rdata_d = ctrl_o[addr_i[$clog2(NumCtrl)-1:0]];
    end else if (addr_i == FlagAddr) begin
      rdata_d = flags_o;
    end else begin
      rdata_d = status_i[addr_i];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_o <= 16'd0;
    end else begin
      rdata_o <= rdata_d;
    end
  end

endmodule
