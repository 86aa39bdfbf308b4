// Blackbox of the picorail LDO hard macro, pins in the order of its SPICE subcircuit.
(* blackbox *)
module picorail (
  inout  wire  vin,         // 1.45 to 1.65 V
  inout  wire  vaux,        // 3.0 to 3.6 V
  inout  wire  gnd,
  inout  wire  vout,        // 1.2 V rail
  inout  wire  vsense,      // tied to vout at the load
  inout  wire  vref,
  inout  wire  ibias,       // 2 uA sunk
  input  logic trim_code4,
  input  logic trim_code3,
  input  logic trim_code2,
  input  logic trim_code1,
  input  logic trim_code0,
  input  logic trim_load,   // high: follows trim_code; the code at its fall is kept
  input  logic trim_rst_n,
  input  logic en           // high runs the regulator, open or low turns it off
);
endmodule
