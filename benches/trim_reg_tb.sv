`timescale 1ns / 10ps

module trim_reg_tb;

  localparam int EVENTS = 600;
  localparam int SEED = 20240617;
  localparam time HALF = 10ns;
  localparam logic [4:0] RESET_CODE = 5'd16;

  logic       trim_rst_n = 1'b1;
  logic       por_n;
  logic       trim_load = 1'b0;
  logic [4:0] trim_code = 5'd0;

  logic [4:0] code, code_n;
  trim_reg dut (.*);

`ifdef GATES
  logic [4:0] gate_code, gate_code_n;
  trim_reg_gates gates (.trim_rst_n, .por_n, .trim_load, .trim_code, .code(gate_code), .code_n(gate_code_n));
`endif

  // MODEL
  // held follows the pins while trim_load is high or por_n is low, and trim_rst_n low clears it to
  // 16. The outputs show held.
  logic [4:0] held;
  logic [4:0] expected;
  int failures = 0;
  int checks = 0;
  int reloads = 0;
  int blocked_reloads = 0;
  int seed = SEED;

  always_latch
    if (!trim_rst_n)
      held = RESET_CODE;
    else if (trim_load || !por_n)
      held = trim_code;

  always @(posedge por_n)
    if (trim_rst_n)
      reloads++;
    else
      blocked_reloads++;

  assign expected = held;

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
  task automatic strobe();
    #HALF trim_load = 1'b1;
    #HALF check();
    trim_load = 1'b0;
  endtask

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

  // Strobes and moving pins while por_n is low are followed, and the release keeps the last
  // pins. A strobe may also still be high when por_n is released.
  task automatic internal_reset(logic [4:0] value);
    #HALF por_n = 1'b0;
    #HALF check();
    repeat ($unsigned($random(seed)) % 3) begin
      #HALF trim_code = $random(seed);
      strobe();
    end
    #HALF trim_code = value;
    if ($random(seed) & 1) begin
      #HALF trim_load = 1'b1;
      #HALF por_n = 1'b1;
      #HALF check();
      trim_load = 1'b0;
    end else begin
      #HALF por_n = 1'b1;
    end
  endtask

  // OVERLAPPING RESETS
  // The four edges of a por_n pulse and a trim_rst_n pulse in each order they can take.
  localparam logic [1:0] POR_LOW = 2'd0, POR_HIGH = 2'd1, RST_LOW = 2'd2, RST_HIGH = 2'd3;

  function automatic logic [3:0][1:0] reset_order(int order);
    case (order)
      0: return {RST_HIGH, RST_LOW, POR_HIGH, POR_LOW};
      1: return {POR_HIGH, POR_LOW, RST_HIGH, RST_LOW};
      2: return {RST_HIGH, POR_HIGH, POR_LOW, RST_LOW};
      3: return {POR_HIGH, RST_HIGH, RST_LOW, POR_LOW};
      4: return {RST_HIGH, POR_HIGH, RST_LOW, POR_LOW};
      default: return {POR_HIGH, RST_HIGH, POR_LOW, RST_LOW};
    endcase
  endfunction

  task automatic overlapping_resets(int order);
    logic [3:0][1:0] steps = reset_order(order);
    for (int step = 0; step < 4; step++) begin
      #HALF trim_code = $random(seed);
      if ($unsigned($random(seed)) % 3 == 0)
        strobe();
      #HALF case (steps[step])
        POR_LOW: por_n = 1'b0;
        POR_HIGH: por_n = 1'b1;
        RST_LOW: trim_rst_n = 1'b0;
        RST_HIGH: trim_rst_n = 1'b1;
      endcase
      #HALF check();
    end
  endtask

  int choice;
  logic [4:0] value;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // POWER-UP
    // por_n falls from unknown, so the model and the register both see its edge.
    #1 por_n = 1'b0;
    #HALF check();
    #HALF por_n = 1'b1;
    #HALF check();

    for (int event_index = 0; event_index < EVENTS; event_index++) begin
      choice = $unsigned($random(seed)) % 16;
      value = $random(seed);
      if (choice < 6)
        load(value);
      else if (choice < 8)
        pulse_reset();
      else if (choice < 9)
        load_during_reset(value);
      else if (choice < 10)
        idle_change(value);
      else if (choice < 12)
        internal_reset(value);
      else
        overlapping_resets($unsigned($random(seed)) % 6);
      #HALF check();
    end

    $display("%0d events, %0d checks, %0d reloads, %0d blocked reloads", EVENTS, checks, reloads, blocked_reloads);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
