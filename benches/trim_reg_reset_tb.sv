`timescale 1ns / 10ps

module trim_reg_reset_tb;

  localparam time HALF = 10ns;

  logic       trim_rst_n = 1'b1;
  logic       trim_load = 1'b0;
  logic [4:0] trim_code = 5'bx;

  logic [4:0] code, code_n;
  trim_reg dut (.*);

`ifdef GATES
  logic [4:0] gate_code, gate_code_n;
  trim_reg_gates gates (.trim_rst_n, .trim_load, .trim_code, .code(gate_code), .code_n(gate_code_n));
`endif

  int unknown_outputs = 0;
  int samples = 0;

  function automatic int unknown_bits(logic [9:0] outputs);
    int count = 0;
    foreach (outputs[bit_index])
      if ($isunknown(outputs[bit_index]))
        count++;
    return count;
  endfunction

  task automatic sample(string when);
    int count = unknown_bits({code, code_n});
`ifdef GATES
    count += unknown_bits({gate_code, gate_code_n});
`endif
    samples++;
    if (count > 0)
      $display("%t: %0d unknown output bits %s", $time, count, when);
    unknown_outputs += count;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    // Before any reset the outputs are unknown by design and are not counted.
    #HALF $display("%0d unknown output bits before the first reset", unknown_bits({code, code_n}));

    // The code inputs stay undriven through the reset, as they may at power-up.
    trim_rst_n = 1'b0;
    #1 sample("one ns into the reset");
    #HALF sample("during the reset");
    trim_rst_n = 1'b1;
    #HALF sample("after the reset");

    trim_code = 5'bz;
    #HALF sample("with the code inputs floating");

    trim_code = 5'd5;
    #HALF trim_load = 1'b1;
    #HALF trim_rst_n = 1'b0;
    #1 sample("reset with the strobe high");
    #HALF trim_rst_n = 1'b1;
    #HALF sample("after the second reset");
    trim_load = 1'b0;
    #HALF sample("after the strobe fell");

    $display("%0d samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
