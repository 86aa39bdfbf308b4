`timescale 1ns / 10ps

module trim_reg_tb;

  localparam int EVENTS = 400;
  localparam int SEED = 20240617;
  localparam time HALF = 10ns;

  logic       trim_rst_n = 1'b1;
  logic       trim_load = 1'b0;
  logic [4:0] trim_code = 5'd0;

  logic [4:0] code, code_n;
  trim_reg dut (.*);

`ifdef GATES
  logic [4:0] gate_code, gate_code_n;
  trim_reg_gates gates (.trim_rst_n, .trim_load, .trim_code, .code(gate_code), .code_n(gate_code_n));
`endif

  // MODEL
  logic [4:0] expected;
  int failures = 0;
  int checks = 0;
  int seed = SEED;

  always @(posedge trim_load or negedge trim_rst_n)
    if (!trim_rst_n)
      expected <= 5'd16;
    else
      expected <= trim_code;

  task automatic compare(string name, logic [4:0] found, logic [4:0] found_n);
    if (found !== expected || found_n !== ~expected) begin
      failures++;
      if (failures <= 20)
        $display("%t: %s code %b code_n %b, model %b", $time, name, found, found_n, expected);
    end
  endtask

  task automatic check();
    checks++;
    compare("rtl", code, code_n);
`ifdef GATES
    compare("gates", gate_code, gate_code_n);
`endif
  endtask

  // STIMULUS
  task automatic load(logic [4:0] value);
    trim_code = value;
    #HALF trim_load = 1'b1;
    #HALF trim_load = 1'b0;
  endtask

  task automatic pulse_reset();
    #HALF trim_rst_n = 1'b0;
    #HALF check();
    trim_rst_n = 1'b1;
  endtask

  // A strobe while the reset is held must not load.
  task automatic load_during_reset(logic [4:0] value);
    trim_rst_n = 1'b0;
    trim_code = value;
    #HALF trim_load = 1'b1;
    #HALF check();
    trim_load = 1'b0;
    #HALF trim_rst_n = 1'b1;
  endtask

  // The code inputs move without a strobe.
  task automatic idle_change(logic [4:0] value);
    #HALF trim_code = value;
    #HALF;
  endtask

  int choice;
  logic [4:0] value;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    pulse_reset();
    #HALF check();

    for (int event_index = 0; event_index < EVENTS; event_index++) begin
      choice = $unsigned($random(seed)) % 10;
      value = $random(seed);
      if (choice < 6)
        load(value);
      else if (choice < 8)
        pulse_reset();
      else if (choice < 9)
        load_during_reset(value);
      else
        idle_change(value);
      #HALF check();
    end

    $display("%0d events, %0d checks", EVENTS, checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
