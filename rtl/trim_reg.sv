// Trim code register for the divider's tree mux, powered from VOUT.
module trim_reg (
  input  logic       trim_rst_n,
  input  logic       trim_load,
  input  logic [4:0] trim_code,
  output logic [4:0] code,
  output logic [4:0] code_n
);

  localparam logic [4:0] RESET_CODE = 5'd16;

  always_ff @(posedge trim_load or negedge trim_rst_n)
    if (!trim_rst_n)
      code <= RESET_CODE;
    else
      code <= trim_code;

  assign code_n = ~code;

endmodule
