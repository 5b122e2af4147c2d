`timescale 1ns / 1ps

module strumdac_ctrl_tb;

  localparam real PERIOD = 20.0;
  localparam int  LAST_CYCLE = 2000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       load;
  logic [5:0] code;
  logic       fast;
  logic [5:0] s;
  logic [5:0] s_b;
  logic       mode;
  logic       mode_b;

  strumdac_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // expectation
  logic [5:0] expected_code;
  logic       expected_fast;
  int         expected_edges;
  int         gated_edges;
  int         checks;
  int         failures;
  integer     seed = 1;

  always @(posedge dut.load_clk) gated_edges++;

  task automatic compare(input string name, input logic [5:0] actual, input logic [5:0] wanted,
                         input string step);
    checks++;
    if (actual !== wanted) begin
      failures++;
      $display("fail %s: %s is %b, expected %b at %0t ps", step, name, actual, wanted, $time);
    end
  endtask

  task automatic check_outputs(input string step);
    compare("s", s, expected_code, step);
    compare("s_b", s_b, ~expected_code, step);
    compare("mode", {5'b0, mode}, {5'b0, expected_fast}, step);
    compare("mode_b", {5'b0, mode_b}, {5'b0, ~expected_fast}, step);
    compare("gated clock edges", 6'(gated_edges), 6'(expected_edges), step);
  endtask

  // one period from a falling edge: new inputs, the rising edge, checks at the next falling edge
  task automatic cycle(input logic next_load, input logic [5:0] next_code, input logic next_fast,
                       input string step);
    load = next_load;
    code = next_code;
    fast = next_fast;
    @(posedge clk);
    if (next_load) begin
      expected_code = next_code;
      expected_fast = next_fast;
      expected_edges++;
    end
    @(negedge clk);
    check_outputs(step);
  endtask

  // load rises while clk is high and falls before the next rising edge, so no edge may pass
  task automatic pulse_between_edges(input logic [5:0] next_code, input logic next_fast);
    load = 1'b0;
    code = next_code;
    fast = next_fast;
    @(posedge clk);
    #(PERIOD / 8) load = 1'b1;
    @(negedge clk);
    #(PERIOD / 4) load = 1'b0;
    @(negedge clk);
    check_outputs("load pulse between edges");
  endtask

  function automatic logic [5:0] random_code();
    return 6'($random(seed));
  endfunction

  function automatic logic random_bit();
    return 1'($random(seed));
  endfunction

  initial begin
    #(PERIOD * LAST_CYCLE);
    $display("bench ran past its last cycle");
    $finish;
  end

  initial begin
    // reset with every input active
    rst_n = 1'b0;
    load = 1'b1;
    code = 6'h3f;
    fast = 1'b1;
    expected_code = '0;
    expected_fast = 1'b0;
    repeat (3) @(negedge clk);
    // the gate passes the edge, and the registers must ignore it
    gated_edges = 0;
    expected_edges = 1;
    @(posedge clk);
    @(negedge clk);
    check_outputs("reset held over a clock edge");

    // rst_n rises while load is low
    load = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;
    @(negedge clk);
    gated_edges = 0;
    expected_edges = 0;
    check_outputs("reset released");

    // every code in low-power mode, on consecutive edges
    for (int value = 0; value < 64; value++)
      cycle(1'b1, 6'(value), 1'b0, "low-power load");

    // every code in fast mode in another order, on consecutive edges
    for (int value = 0; value < 64; value++)
      cycle(1'b1, 6'(value * 37 + 11), 1'b1, "fast load");

    // load low while code and fast change
    for (int step = 0; step < 32; step++)
      cycle(1'b0, random_code(), random_bit(), "hold with load low");

    // single loads between idle cycles, mode toggling
    for (int step = 0; step < 16; step++) begin
      cycle(1'b1, random_code(), step[0], "single load");
      cycle(1'b0, random_code(), random_bit(), "hold after a single load");
      cycle(1'b0, random_code(), random_bit(), "hold after a single load");
    end

    // mode change with the code held, and back
    cycle(1'b1, expected_code, ~expected_fast, "mode change");
    cycle(1'b1, expected_code, ~expected_fast, "mode change");

    // load pulses that miss the rising edge
    for (int step = 0; step < 16; step++)
      pulse_between_edges(random_code(), random_bit());

    // load on alternate edges
    for (int step = 0; step < 16; step++)
      cycle(step[0], random_code(), random_bit(), "alternate load");

    // asynchronous reset in the middle of the high phase
    cycle(1'b1, 6'd42, 1'b1, "load before reset");
    load = 1'b0;
    @(posedge clk);
    #(PERIOD / 8) rst_n = 1'b0;
    expected_code = '0;
    expected_fast = 1'b0;
    #(PERIOD / 8) check_outputs("asynchronous reset");
    @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    cycle(1'b0, 6'd21, 1'b1, "hold after reset");
    cycle(1'b1, 6'd21, 1'b1, "load after reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end of logic bench");
    $finish;
  end

endmodule
