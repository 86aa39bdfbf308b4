// Trim code register for the divider's tree mux, powered from VOUT.
module trim_reg (
  input  logic       trim_rst_n,
  input  logic       por_n,
  input  logic       trim_load,
  input  logic [4:0] trim_code,
  output logic [4:0] code,
  output logic [4:0] code_n
);

  localparam logic [4:0] RESET_CODE = 5'd16;

  logic       closed;  // the latches hold
  logic [4:0] latch_d, latch_q, held;

  // LATCHES
  // Open while trim_load is high or the internal reset is asserted, so a strobe loads the pins and
  // the release of por_n reloads them. A slow or ringing por_n edge can only capture the same static
  // pins again. Kit latches are instantiated because synthesis maps an inferred latch with reset to
  // a plain latch that is open whenever trim_rst_n is low, which would load the pins on its release.
  // Each latch holds its bit of the code XOR RESET_CODE, so a cleared bank reads 16.
  assign closed = por_n & ~trim_load;
  assign latch_d = trim_code ^ RESET_CODE;
  for (genvar index = 0; index < 5; index++) begin : bank
    sg13g2_dllrq_1 latch (.D(latch_d[index]), .GATE_N(closed), .RESET_B(trim_rst_n), .Q(latch_q[index]));
  end
  assign held = latch_q ^ RESET_CODE;

  // OUTPUTS
  // While por_n is low the open latches pass the pins, which are static, so the code is already the
  // pins' when the reset is released. No gate forces 16 here: ten output gates cost a quarter of a
  // whole-regulator transient's time, and below the release level the tree mux barely conducts.
  assign code = held;
  assign code_n = ~code;

endmodule
