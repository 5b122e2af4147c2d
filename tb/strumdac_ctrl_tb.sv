`timescale 1ns / 1ps

module strumdac_ctrl_tb;

  localparam real PERIOD = 20.0;
  localparam int  LAST_CYCLE = 2000;

  typedef struct packed {
    logic [5:0] code;
    logic       fast;
    logic       en;
    logic [5:0] trim;
  } setting_t;

  localparam setting_t RESET_SETTING = '0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       load;
  logic [5:0] code;
  logic       fast;
  logic       en;
  logic [5:0] trim;
  logic [5:0] s;
  logic [5:0] s_b;
  logic       mode;
  logic       mode_b;
  logic       on;
  logic       on_b;
  logic [5:0] tr;
  logic [5:0] tr_b;
  logic [5:0] trf;
  logic [5:0] trf_b;
  logic       root_p;
  logic       root_p_b;

  strumdac_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // expectation
  setting_t expected;
  logic [5:0] expected_trim_lp;
  logic [5:0] expected_trim_fast;
  int       expected_edges;
  int       gated_edges;
  int       checks;
  int       failures;
  integer   seed = 1;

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
    compare("s", s, {expected.code[5] & expected.en, expected.code[4:0]}, step);
    compare("s_b", s_b, {~expected.code[5] & expected.en, ~expected.code[4:0]}, step);
    compare("root_p", {5'b0, root_p}, {5'b0, ~(expected.code[5] & expected.en)}, step);
    compare("root_p_b", {5'b0, root_p_b}, {5'b0, ~(~expected.code[5] & expected.en)}, step);
    compare("mode", {5'b0, mode}, {5'b0, expected.fast}, step);
    compare("mode_b", {5'b0, mode_b}, {5'b0, ~expected.fast}, step);
    compare("on", {5'b0, on}, {5'b0, expected.en}, step);
    compare("on_b", {5'b0, on_b}, {5'b0, ~expected.en}, step);
    compare("tr", tr, expected_trim_lp, step);
    compare("tr_b", tr_b, ~expected_trim_lp, step);
    compare("trf", trf, expected_trim_fast, step);
    compare("trf_b", trf_b, ~expected_trim_fast, step);
    compare("gated clock edges", 6'(gated_edges), 6'(expected_edges), step);
  endtask

  task automatic apply(input setting_t setting);
    code = setting.code;
    fast = setting.fast;
    en = setting.en;
    trim = setting.trim;
  endtask

  // one period from a falling edge: new inputs, the rising edge, checks at the next falling edge
  task automatic cycle(input logic next_load, input setting_t next, input string step);
    load = next_load;
    apply(next);
    @(posedge clk);
    if (next_load) begin
      expected = next;
      if (next.fast) expected_trim_fast = next.trim;
      else expected_trim_lp = next.trim;
      expected_edges++;
    end
    @(negedge clk);
    check_outputs(step);
  endtask

  // load rises while clk is high and falls before the next rising edge, so no edge may pass
  task automatic pulse_between_edges(input setting_t next);
    load = 1'b0;
    apply(next);
    @(posedge clk);
    #(PERIOD / 8) load = 1'b1;
    @(negedge clk);
    #(PERIOD / 4) load = 1'b0;
    @(negedge clk);
    check_outputs("load pulse between edges");
  endtask

  function automatic setting_t random_setting();
    return setting_t'($random(seed));
  endfunction

  function automatic setting_t setting(input logic [5:0] next_code, input logic next_fast,
                                       input logic next_en, input logic [5:0] next_trim);
    return {next_code, next_fast, next_en, next_trim};
  endfunction

  initial begin
    #(PERIOD * LAST_CYCLE);
    $display("bench ran past its last cycle");
    $finish;
  end

  initial begin
    setting_t held;

    // reset with every input active
    rst_n = 1'b0;
    load = 1'b1;
    apply('1);
    expected = RESET_SETTING;
    expected_trim_lp = '0;
    expected_trim_fast = '0;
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

    // every code and every trim code in low-power mode, on consecutive edges
    for (int value = 0; value < 64; value++)
      cycle(1'b1, setting(6'(value), 1'b0, value % 3 != 0, 6'(value * 5 + 3)), "low-power load");

    // every code and every trim code in fast mode in another order, on consecutive edges
    for (int value = 0; value < 64; value++)
      cycle(1'b1, setting(6'(value * 37 + 11), 1'b1, value % 5 != 1, 6'(value * 29 + 50)), "fast load");

    // load low while every input changes
    for (int step = 0; step < 32; step++)
      cycle(1'b0, random_setting(), "hold with load low");

    // single loads between idle cycles, mode toggling
    for (int step = 0; step < 16; step++) begin
      held = random_setting();
      held.fast = step[0];
      cycle(1'b1, held, "single load");
      cycle(1'b0, random_setting(), "hold after a single load");
      cycle(1'b0, random_setting(), "hold after a single load");
    end

    // mode change with code, enable and trim held, and back
    held = expected;
    held.fast = ~held.fast;
    cycle(1'b1, held, "mode change");
    held.fast = ~held.fast;
    cycle(1'b1, held, "mode change");

    // power-down and back with code, mode and trim held
    held = setting(6'd42, 1'b1, 1'b1, 6'd37);
    cycle(1'b1, held, "powered up");
    held.en = 1'b0;
    cycle(1'b1, held, "power-down");
    held.en = 1'b1;
    cycle(1'b1, held, "power-up");

    // both trim codes written while powered down, then a wake in each mode and mode changes
    // that carry the codes already held
    cycle(1'b1, setting(6'd9, 1'b0, 1'b0, 6'd53), "low-power trim while off");
    cycle(1'b1, setting(6'd9, 1'b1, 1'b0, 6'd6), "fast trim while off");
    cycle(1'b1, setting(6'd9, 1'b1, 1'b1, 6'd6), "wake in fast mode");
    cycle(1'b1, setting(6'd9, 1'b0, 1'b1, 6'd53), "first low-power entry");
    cycle(1'b1, setting(6'd9, 1'b1, 1'b1, 6'd6), "back to fast mode");
    cycle(1'b1, setting(6'd9, 1'b0, 1'b0, 6'd17), "low-power trim while off");
    cycle(1'b1, setting(6'd9, 1'b0, 1'b1, 6'd17), "wake in low-power mode");

    // load pulses that miss the rising edge
    for (int step = 0; step < 16; step++)
      pulse_between_edges(random_setting());

    // load on alternate edges
    for (int step = 0; step < 16; step++)
      cycle(step[0], random_setting(), "alternate load");

    // asynchronous reset in the middle of the high phase
    cycle(1'b1, setting(6'd42, 1'b1, 1'b1, 6'd45), "load before reset");
    load = 1'b0;
    @(posedge clk);
    #(PERIOD / 8) rst_n = 1'b0;
    expected = RESET_SETTING;
    expected_trim_lp = '0;
    expected_trim_fast = '0;
    #(PERIOD / 8) check_outputs("asynchronous reset");
    @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    cycle(1'b0, setting(6'd21, 1'b1, 1'b1, 6'd26), "hold after reset");
    cycle(1'b1, setting(6'd21, 1'b1, 1'b1, 6'd26), "load after reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end of logic bench");
    $finish;
  end

endmodule
