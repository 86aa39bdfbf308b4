`timescale 1ns / 10ps

module trim_reg_reset_tb;

  localparam time HALF = 10ns;

  // The first pair of copies starts from trim_rst_n, the second from por_n alone.
  logic [1:0]      trim_rst_n = 2'b11;
  logic [1:0]      por_n = 2'b11;
  logic [1:0]      trim_load = 2'b00;
  logic [1:0][4:0] trim_code = {5'bx, 5'bx};

  logic [1:0][9:0] outputs;
`ifdef GATES
  logic [1:0][9:0] gate_outputs;
`endif

  for (genvar pair = 0; pair < 2; pair++) begin : pairs
    trim_reg dut (.trim_rst_n(trim_rst_n[pair]), .por_n(por_n[pair]), .trim_load(trim_load[pair]),
                  .trim_code(trim_code[pair]), .code(outputs[pair][9:5]), .code_n(outputs[pair][4:0]));
`ifdef GATES
    trim_reg_gates gates (.trim_rst_n(trim_rst_n[pair]), .por_n(por_n[pair]), .trim_load(trim_load[pair]),
                          .trim_code(trim_code[pair]), .code(gate_outputs[pair][9:5]),
                          .code_n(gate_outputs[pair][4:0]));
`endif
  end

  int unknown_outputs = 0;
  int samples = 0;

  function automatic int unknown_bits(logic [9:0] bits);
    int count = 0;
    foreach (bits[bit_index])
      if ($isunknown(bits[bit_index]))
        count++;
    return count;
  endfunction

  function automatic int pair_unknown_bits(int pair);
    int count = unknown_bits(outputs[pair]);
`ifdef GATES
    count += unknown_bits(gate_outputs[pair]);
`endif
    return count;
  endfunction

  task automatic sample(int pair, string when);
    int count = pair_unknown_bits(pair);
    samples++;
    if (count > 0)
      $display("%t: pair %0d, %0d unknown output bits %s", $time, pair, count, when);
    unknown_outputs += count;
  endtask

  // While por_n is low with trim_rst_n high the open latches pass the pins, so floating pins show
  // as unknown outputs there by design; those samples are printed and not counted.
  task automatic show_followed(int pair, string when);
    $display("%t: pair %0d, %0d unknown output bits %s (the pins float and are followed)", $time,
             pair, pair_unknown_bits(pair), when);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    // Before any reset the outputs are unknown by design and are not counted.
    #HALF $display("%0d and %0d unknown output bits before the first reset", pair_unknown_bits(0),
                   pair_unknown_bits(1));

    // TRIM_RST_N FIRST
    // The code inputs stay undriven through the reset, as they may at power-up.
    trim_rst_n[0] = 1'b0;
    #1 sample(0, "one ns into the reset");
    #HALF sample(0, "during the reset");
    trim_rst_n[0] = 1'b1;
    #HALF sample(0, "after the reset");

    trim_code[0] = 5'bz;
    #HALF sample(0, "with the code inputs floating");

    trim_code[0] = 5'd5;
    #HALF trim_load[0] = 1'b1;
    #HALF trim_rst_n[0] = 1'b0;
    #1 sample(0, "reset with the strobe high");
    #HALF trim_rst_n[0] = 1'b1;
    #HALF sample(0, "after the second reset");
    trim_load[0] = 1'b0;
    #HALF sample(0, "after the strobe fell");

    // An internal reset released under trim_rst_n, the pins still floating.
    trim_code[0] = 5'bz;
    #HALF por_n[0] = 1'b0;
    #1 show_followed(0, "one ns into the internal reset");
    #HALF trim_rst_n[0] = 1'b0;
    #HALF por_n[0] = 1'b1;
    #HALF sample(0, "after the internal reset under trim_rst_n");
    trim_rst_n[0] = 1'b1;
    #HALF sample(0, "after trim_rst_n");

    // POR_N FIRST
    // The pins float when the internal reset starts and are driven before it is released.
    por_n[1] = 1'b0;
    #1 show_followed(1, "one ns into the internal reset");
    #HALF show_followed(1, "during the internal reset");
    trim_code[1] = 5'd22;
    #HALF sample(1, "during the internal reset");
    por_n[1] = 1'b1;
    #HALF sample(1, "after the internal reset");

    trim_code[1] = 5'bz;
    #HALF sample(1, "with the code inputs floating");
    trim_code[1] = 5'd9;
    #HALF trim_load[1] = 1'b1;
    #HALF sample(1, "after a strobe");
    trim_load[1] = 1'b0;

    $display("%0d samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
