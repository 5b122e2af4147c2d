module strumdac_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [5:0] code,
  input  logic       fast,
  input  logic       en,
  input  logic [5:0] trim,
  output logic [5:0] s,
  output logic [5:0] s_b,
  output logic       mode,
  output logic       mode_b,
  output logic       on,
  output logic       on_b,
  output logic [5:0] tr,
  output logic [5:0] tr_b,
  output logic [5:0] trf,
  output logic [5:0] trf_b,
  output logic       root_p,
  output logic       root_p_b
);

  logic       load_clk;
  logic [5:0] code_q;
  logic       fast_q;
  logic       en_q;
  logic [5:0] trim_lp_q;
  logic [5:0] trim_fast_q;

  // the latch holds load while clk is high, so load needs only meet setup to the rising edge
  sky130_fd_sc_hd__dlclkp_1 load_gate (
    .CLK  (clk),
    .GATE (load),
    .GCLK (load_clk)
  );

  always_ff @(posedge load_clk or negedge rst_n) begin
    if (!rst_n) begin
      code_q <= 6'd0;
      fast_q <= 1'b0;
      en_q   <= 1'b0;
      trim_lp_q   <= 6'd0;
      trim_fast_q <= 6'd0;
    end else begin
      code_q <= code;
      fast_q <= fast;
      en_q   <= en;
      if (fast) trim_fast_q <= trim;
      else trim_lp_q <= trim;
    end
  end

  // selector drivers, up to 6 pF of transmission-gate gates per line
  for (genvar index = 0; index < 5; index++) begin : select_drive
    sky130_fd_sc_hd__buf_8 true_drive (
      .A (code_q[index]),
      .X (s[index])
    );
    sky130_fd_sc_hd__inv_8 complement_drive (
      .A (code_q[index]),
      .Y (s_b[index])
    );
  end

  // root level of the selector
  // en gates both halves of the root off, so Rin floats while the macro is off. Each half's
  // pfets then need a line of their own: root_p serves the half whose nfets take s[5],
  // root_p_b the half whose nfets take s_b[5].
  sky130_fd_sc_hd__and2_4 root_drive (
    .A (code_q[5]),
    .B (en_q),
    .X (s[5])
  );
  sky130_fd_sc_hd__and2b_4 root_b_drive (
    .A_N (code_q[5]),
    .B   (en_q),
    .X   (s_b[5])
  );
  sky130_fd_sc_hd__nand2_4 root_p_drive (
    .A (code_q[5]),
    .B (en_q),
    .Y (root_p)
  );
  sky130_fd_sc_hd__nand2b_4 root_p_b_drive (
    .A_N (code_q[5]),
    .B   (en_q),
    .Y   (root_p_b)
  );

  // mode drivers, a few amplifier switches
  sky130_fd_sc_hd__buf_2 mode_drive (
    .A (fast_q),
    .X (mode)
  );
  sky130_fd_sc_hd__inv_2 mode_b_drive (
    .A (fast_q),
    .Y (mode_b)
  );

  // power-down drivers
  // on and on_b reach about twenty switch gates spread over the whole core, a few hundred fF
  // with the wire. They change only when en is loaded, so edges of a few ns are enough and
  // buf_4 and inv_4 keep the cells small against the selector's buf_8.
  sky130_fd_sc_hd__buf_4 power_drive (
    .A (en_q),
    .X (on)
  );
  sky130_fd_sc_hd__inv_4 power_b_drive (
    .A (en_q),
    .Y (on_b)
  );

  // trim drivers, a few gates of one block's two 8-to-1 trees per line
  for (genvar index = 0; index < 6; index++) begin : trim_drive
    sky130_fd_sc_hd__buf_1 true_drive (
      .A (trim_lp_q[index]),
      .X (tr[index])
    );
    sky130_fd_sc_hd__inv_1 complement_drive (
      .A (trim_lp_q[index]),
      .Y (tr_b[index])
    );
    sky130_fd_sc_hd__buf_1 fast_true_drive (
      .A (trim_fast_q[index]),
      .X (trf[index])
    );
    sky130_fd_sc_hd__inv_1 fast_complement_drive (
      .A (trim_fast_q[index]),
      .Y (trf_b[index])
    );
  end

endmodule
