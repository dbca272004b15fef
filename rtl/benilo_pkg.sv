// benilo shared definitions

package benilo_pkg;

  // Sideband commands
  typedef enum logic [1:0] {
    CmdPrbs  = 2'd0,
    CmdFrame = 2'd1,
    CmdRemap = 2'd2,
    CmdData  = 2'd3
  } sb_cmd_e;

  // Lane number that stands for no broken lane
  parameter logic [4:0] NoLane = 5'd16;

  // Framing word for bit slip
  parameter logic [15:0] FrameWord = 16'h00FF;

endpackage
