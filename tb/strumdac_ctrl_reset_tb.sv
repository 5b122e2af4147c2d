`timescale 1ns / 1ps

module strumdac_ctrl_reset_tb;

  localparam real PERIOD = 20.0;

  // every input starts unknown
  logic       clk;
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

  logic [41:0] unknown = '0;
  int          samples;

  task automatic sample();
    logic [41:0] outputs;
    outputs = {s, s_b, mode, mode_b, on, on_b, tr, tr_b, trf, trf_b, root_p, root_p_b};
    for (int index = 0; index < 30; index++)
      if ($isunknown(outputs[index])) begin
        if (!unknown[index])
          $display("unknown output bit %0d at %0t ps", index, $time);
        unknown[index] = 1'b1;
      end
    samples++;
  endtask

  initial begin
    // reset asserted while the clock, load and data are still unknown
    #(PERIOD) rst_n = 1'b0;
    #(PERIOD / 4) sample();

    // clock starts with load low, code, fast, en and trim stay unknown
    clk = 1'b0;
    load = 1'b0;
    #(PERIOD / 4) sample();
    repeat (2) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 4) sample();
      #(PERIOD / 4) clk = 1'b0;
      #(PERIOD / 4) sample();
    end

    // release, then clock edges with load low
    rst_n = 1'b1;
    repeat (8) begin
      #(PERIOD / 4) clk = 1'b1;
      #(PERIOD / 4) sample();
      #(PERIOD / 4) clk = 1'b0;
      #(PERIOD / 4) sample();
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("end of reset test");
    $finish;
  end

endmodule
